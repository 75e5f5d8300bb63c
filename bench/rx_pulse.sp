* rx bench: isolated pad pulses about the threshold, amplitude against width
* pulses.sp holds one PWL source for each receiver (src1 to src10), written for the search step,
* and from the second step node sets from the first step's operating point
.include corner.sp
.include pulses.sp

* supplies, and vref through the source impedance of a resistive reference
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rvref vref_src vref 2k
iib vdd ibias 10u
ven en 0 {vdd}
xv vref vcal ibias vddr nbias pbias en vdd 0 rx_vddr

* mission mode at mid code
vcal cal 0 0
vcode_on code_on 0 {vdd}
vcode_off code_off 0 0

* ten receivers, each through the driver's output resistance, pad metal and ESD, with two
* sampler inputs and 20 fF of wire on each output. Receivers 1 to 5 rest low and take a
* rising pulse, 6 to 10 rest high and take a falling one. Each draws its vdd through its own
* zero-volt source, so that its static current can be read.
rdrv1 src1 pad1 40
cpad1 pad1 0 180f
vdd1 vdd vdd_rx1 0
xa1 pad1 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp1 rxn1 vdd_rx1 0 rx_afe
cp1 rxp1 0 40f
cn1 rxn1 0 40f
rdrv2 src2 pad2 40
cpad2 pad2 0 180f
vdd2 vdd vdd_rx2 0
xa2 pad2 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp2 rxn2 vdd_rx2 0 rx_afe
cp2 rxp2 0 40f
cn2 rxn2 0 40f
rdrv3 src3 pad3 40
cpad3 pad3 0 180f
vdd3 vdd vdd_rx3 0
xa3 pad3 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp3 rxn3 vdd_rx3 0 rx_afe
cp3 rxp3 0 40f
cn3 rxn3 0 40f
rdrv4 src4 pad4 40
cpad4 pad4 0 180f
vdd4 vdd vdd_rx4 0
xa4 pad4 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp4 rxn4 vdd_rx4 0 rx_afe
cp4 rxp4 0 40f
cn4 rxn4 0 40f
rdrv5 src5 pad5 40
cpad5 pad5 0 180f
vdd5 vdd vdd_rx5 0
xa5 pad5 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp5 rxn5 vdd_rx5 0 rx_afe
cp5 rxp5 0 40f
cn5 rxn5 0 40f
rdrv6 src6 pad6 40
cpad6 pad6 0 180f
vdd6 vdd vdd_rx6 0
xa6 pad6 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp6 rxn6 vdd_rx6 0 rx_afe
cp6 rxp6 0 40f
cn6 rxn6 0 40f
rdrv7 src7 pad7 40
cpad7 pad7 0 180f
vdd7 vdd vdd_rx7 0
xa7 pad7 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp7 rxn7 vdd_rx7 0 rx_afe
cp7 rxp7 0 40f
cn7 rxn7 0 40f
rdrv8 src8 pad8 40
cpad8 pad8 0 180f
vdd8 vdd vdd_rx8 0
xa8 pad8 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp8 rxn8 vdd_rx8 0 rx_afe
cp8 rxp8 0 40f
cn8 rxn8 0 40f
rdrv9 src9 pad9 40
cpad9 pad9 0 180f
vdd9 vdd vdd_rx9 0
xa9 pad9 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp9 rxn9 vdd_rx9 0 rx_afe
cp9 rxp9 0 40f
cn9 rxn9 0 40f
rdrv10 src10 pad10 40
cpad10 pad10 0 180f
vdd10 vdd vdd_rx10 0
xa10 pad10 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp10 rxn10 vdd_rx10 0 rx_afe
cp10 rxp10 0 40f
cn10 rxn10 0 40f

.control
* static supply current of each receiver, pads at rest
op
set filetype=ascii
write rx_pulse_op.raw
print i(vdd1) i(vdd2) i(vdd3) i(vdd4) i(vdd5) i(vdd6) i(vdd7) i(vdd8) i(vdd9) i(vdd10)
print v(vddr)

* the pulses start at 0.2 ns, the widest ends by 1.1 ns
tran 5p 2.2n 0 20p
set wr_singlescale
set wr_vecnames
let d1 = v(rxp1)-v(rxn1)
let d2 = v(rxp2)-v(rxn2)
let d3 = v(rxp3)-v(rxn3)
let d4 = v(rxp4)-v(rxn4)
let d5 = v(rxp5)-v(rxn5)
let d6 = v(rxp6)-v(rxn6)
let d7 = v(rxp7)-v(rxn7)
let d8 = v(rxp8)-v(rxn8)
let d9 = v(rxp9)-v(rxn9)
let d10 = v(rxp10)-v(rxn10)
wrdata rx_pulse.txt v(pad1) v(pad2) v(pad3) v(pad4) v(pad5) v(pad6) v(pad7) v(pad8) v(pad9) v(pad10) d1 d2 d3 d4 d5 d6 d7 d8 d9 d10
.endc
.end
