* droop bench: VDDR with nine receivers, calibration, all bits falling together, and idle to toggling
.include corner.sp
.include droop_pattern.sp

* supplies, and vref through the source impedance of a resistive reference
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rvref vref_src vref 2k
iib vdd ibias 10u
ven en 0 {vdd}
xv vref vcal ibias vddr nbias pbias en vdd 0 rx_vddr

* every receiver at mid code
vcode_on code_on 0 {vdd}
vcode_off code_off 0 0
vmission mission 0 0

* eight data bits, each through the driver's 40 ohm onto its pad; the driver holds the pad at
* vref while the bits calibrate, which loads VDDR as the calibration switch alone would
r1 dq pad1 40
r2 dq pad2 40
r3 dq pad3 40
r4 dq pad4 40
r5 dq pad5 40
r6 dq pad6 40
r7 dq pad7 40
r8 dq pad8 40
c1 pad1 0 180f
c2 pad2 0 180f
c3 pad3 0 180f
c4 pad4 0 180f
c5 pad5 0 180f
c6 pad6 0 180f
c7 pad7 0 180f
c8 pad8 0 180f
xa1 pad1 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr p1 n1 vdd 0 rx_afe
xa2 pad2 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr p2 n2 vdd 0 rx_afe
xa3 pad3 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr p3 n3 vdd 0 rx_afe
xa4 pad4 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr p4 n4 vdd 0 rx_afe
xa5 pad5 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr p5 n5 vdd 0 rx_afe
xa6 pad6 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr p6 n6 vdd 0 rx_afe
xa7 pad7 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr p7 n7 vdd 0 rx_afe
xa8 pad8 vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr p8 n8 vdd 0 rx_afe

* strobe, toggling throughout in mission mode
rs strobe pad9 40
c9 pad9 0 180f
xa9 pad9 vcal mission code_on code_off code_off code_off code_off code_off nbias pbias vddr p9 n9 vdd 0 rx_afe

* two sampler inputs and 20 fF of wire on every output
cp1 p1 0 40f
cn1 n1 0 40f
cp2 p2 0 40f
cn2 n2 0 40f
cp3 p3 0 40f
cn3 n3 0 40f
cp4 p4 0 40f
cn4 n4 0 40f
cp5 p5 0 40f
cn5 n5 0 40f
cp6 p6 0 40f
cn6 n6 0 40f
cp7 p7 0 40f
cn7 n7 0 40f
cp8 p8 0 40f
cn8 n8 0 40f
cp9 p9 0 40f
cn9 n9 0 40f

.control
tran 5p 48n 0 25p
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(vddr) v(vref) v(pad1) v(pad9)
.endc
.end
