* rx_vddr with nine rx_afe at mid code: receiver threshold before trim
.options noopiter

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 0.6
iib vdd ibias 10u
ven en 0 {vdd}
vzero zero 0 0
vhigh high 0 {vdd}
vpad padsrc 0 0.6

* nine receivers on one VDDR, mid code (os5 high, magnitude 0), calibration off, each pad
* 6 mV from its neighbour so that they cross one at a time
xv vref vcal ibias vddr nbias pbias en vdd 0 rx_vddr
vs1 src1 padsrc -0.024
vs2 src2 padsrc -0.018
vs3 src3 padsrc -0.012
vs4 src4 padsrc -0.006
vs5 src5 padsrc 0
vs6 src6 padsrc 0.006
vs7 src7 padsrc 0.012
vs8 src8 padsrc 0.018
vs9 src9 padsrc 0.024
r1 src1 pad1 100
r2 src2 pad2 100
r3 src3 pad3 100
r4 src4 pad4 100
r5 src5 pad5 100
r6 src6 pad6 100
r7 src7 pad7 100
r8 src8 pad8 100
r9 src9 pad9 100
x1 pad1 vcal zero high zero zero zero zero zero nbias pbias vddr rxp1 rxn1 vdd 0 rx_afe
x2 pad2 vcal zero high zero zero zero zero zero nbias pbias vddr rxp2 rxn2 vdd 0 rx_afe
x3 pad3 vcal zero high zero zero zero zero zero nbias pbias vddr rxp3 rxn3 vdd 0 rx_afe
x4 pad4 vcal zero high zero zero zero zero zero nbias pbias vddr rxp4 rxn4 vdd 0 rx_afe
x5 pad5 vcal zero high zero zero zero zero zero nbias pbias vddr rxp5 rxn5 vdd 0 rx_afe
x6 pad6 vcal zero high zero zero zero zero zero nbias pbias vddr rxp6 rxn6 vdd 0 rx_afe
x7 pad7 vcal zero high zero zero zero zero zero nbias pbias vddr rxp7 rxn7 vdd 0 rx_afe
x8 pad8 vcal zero high zero zero zero zero zero nbias pbias vddr rxp8 rxn8 vdd 0 rx_afe
x9 pad9 vcal zero high zero zero zero zero zero nbias pbias vddr rxp9 rxn9 vdd 0 rx_afe

* sampler inputs and wire to them
cp1 rxp1 0 40f
cn1 rxn1 0 40f
cp2 rxp2 0 40f
cn2 rxn2 0 40f
cp3 rxp3 0 40f
cn3 rxn3 0 40f
cp4 rxp4 0 40f
cn4 rxn4 0 40f
cp5 rxp5 0 40f
cn5 rxn5 0 40f
cp6 rxp6 0 40f
cn6 rxn6 0 40f
cp7 rxp7 0 40f
cn7 rxn7 0 40f
cp8 rxp8 0 40f
cn8 rxn8 0 40f
cp9 rxp9 0 40f
cn9 rxn9 0 40f

.control
set num_threads=1
dc vpad 0.5 0.7 0.001

* pad level where each receiver's outputs cross, then its distance from vref
meas dc t1 find v(pad1) when v(rxp1)=v(rxn1)
meas dc t2 find v(pad2) when v(rxp2)=v(rxn2)
meas dc t3 find v(pad3) when v(rxp3)=v(rxn3)
meas dc t4 find v(pad4) when v(rxp4)=v(rxn4)
meas dc t5 find v(pad5) when v(rxp5)=v(rxn5)
meas dc t6 find v(pad6) when v(rxp6)=v(rxn6)
meas dc t7 find v(pad7) when v(rxp7)=v(rxn7)
meas dc t8 find v(pad8) when v(rxp8)=v(rxn8)
meas dc t9 find v(pad9) when v(rxp9)=v(rxn9)
let errors = vector(9)
let errors[0] = 1000 * abs(t1 - 0.6)
let errors[1] = 1000 * abs(t2 - 0.6)
let errors[2] = 1000 * abs(t3 - 0.6)
let errors[3] = 1000 * abs(t4 - 0.6)
let errors[4] = 1000 * abs(t5 - 0.6)
let errors[5] = 1000 * abs(t6 - 0.6)
let errors[6] = 1000 * abs(t7 - 0.6)
let errors[7] = 1000 * abs(t8 - 0.6)
let errors[8] = 1000 * abs(t9 - 0.6)
let threshold_error_mv = vecmax(errors)
let vddr_v = v(vddr)[100]
echo "threshold_error_mv = $&threshold_error_mv"
echo "vddr_v = $&vddr_v"
.endc
.end
