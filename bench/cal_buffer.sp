* calibration buffer loop gain: rx_vddr with its buffer loop opened at XMC1's gate, eight receivers in calibration
.include corner.sp
.include rx_vddr_loop.sp

* supplies, and vref through the source impedance of a resistive reference
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rvref vref_src vref 2k
iib vdd ibias 10u
ven en 0 {vdd}
vcal_ctl cal 0 {vdd}
xv vref vcal ibias vddr nbias pbias en vdd 0 vcal_loop rx_vddr_loop

* The injection sits between vcal and the pair's gate, which draws no current, so one voltage
* source gives the loop gain directly.
vinj vcal_loop vcal dc 0 ac 1

* eight data receivers in calibration at full code +31, their pads on vcal. Full code keeps each
* first stage off its trip point, so the operating point is well posed, and the DAC residue
* leaves the buffer sinking its largest current.
vhi hi 0 {vdd}
xa1 pad1 vcal cal hi hi hi hi hi hi nbias pbias vddr rxp1 rxn1 vdd 0 rx_afe
xa2 pad2 vcal cal hi hi hi hi hi hi nbias pbias vddr rxp2 rxn2 vdd 0 rx_afe
xa3 pad3 vcal cal hi hi hi hi hi hi nbias pbias vddr rxp3 rxn3 vdd 0 rx_afe
xa4 pad4 vcal cal hi hi hi hi hi hi nbias pbias vddr rxp4 rxn4 vdd 0 rx_afe
xa5 pad5 vcal cal hi hi hi hi hi hi nbias pbias vddr rxp5 rxn5 vdd 0 rx_afe
xa6 pad6 vcal cal hi hi hi hi hi hi nbias pbias vddr rxp6 rxn6 vdd 0 rx_afe
xa7 pad7 vcal cal hi hi hi hi hi hi nbias pbias vddr rxp7 rxn7 vdd 0 rx_afe
xa8 pad8 vcal cal hi hi hi hi hi hi nbias pbias vddr rxp8 rxn8 vdd 0 rx_afe
cpad1 pad1 0 180f
cpad2 pad2 0 180f
cpad3 pad3 0 180f
cpad4 pad4 0 180f
cpad5 pad5 0 180f
cpad6 pad6 0 180f
cpad7 pad7 0 180f
cpad8 pad8 0 180f

.control
set strict_errorhandling

* loop gain T = -v(vcal)/v(vcal_loop), positive at DC; phase margin 180 degrees plus its phase
* at the crossover
define loopgain(out, in) -out/in

* calibration at full code
op
let vcal_offset_mv_full = 1000 * (v(vcal) - v(vref))
let pair_gate_v_full = v(xv.cg)
print vcal_offset_mv_full pair_gate_v_full
ac dec 40 1k 10g
let gain = loopgain(v(vcal), v(vcal_loop))
let gain_db = db(gain)
let margin = 180 + 180 / pi * cph(gain)
meas ac dc_gain_db_full find gain_db at=1k
meas ac crossover_full when gain_db=0 fall=1
meas ac phase_margin_full find margin when gain_db=0 fall=1

* idle, every calibration switch off
alter vcal_ctl dc = 0
op
let vcal_offset_mv_idle = 1000 * (v(vcal) - v(vref))
let pair_gate_v_idle = v(xv.cg)
print vcal_offset_mv_idle pair_gate_v_idle
ac dec 40 1k 10g
let gain = loopgain(v(vcal), v(vcal_loop))
let gain_db = db(gain)
let margin = 180 + 180 / pi * cph(gain)
meas ac dc_gain_db_idle find gain_db at=1k
meas ac crossover_idle when gain_db=0 fall=1
meas ac phase_margin_idle find margin when gain_db=0 fall=1
.endc
.end
