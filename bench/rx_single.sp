* rx bench: one receiver's DAC end codes and input pole, and VLT0 at the VDDR ceiling
.include corner.sp

* supplies, and vref through the source impedance of a resistive reference
vdd vdd 0 {vdd}
vref_src vref_src 0 0.6
rvref vref_src vref 2k
iib vdd ibias 10u
ven en 0 {vdd}
xv vref vcal ibias vddr nbias pbias en vdd 0 rx_vddr
vcal cal 0 0
vpad padsrc 0 dc 0.6 ac 1

* offset code bits, each tied to vdd or vss through 1 ohm; mid code to start with
rhi5 vdd os5 1
rlo5 os5 0 1e12
rhi4 vdd os4 1e12
rlo4 os4 0 1
rhi3 vdd os3 1e12
rlo3 os3 0 1
rhi2 vdd os2 1e12
rlo2 os2 0 1
rhi1 vdd os1 1e12
rlo1 os1 0 1
rhi0 vdd os0 1e12
rlo0 os0 0 1

* receiver on the regulated VDDR
rdrv padsrc pad 100
cpad pad 0 180f
xa pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr rxp rxn vdd 0 rx_afe
cp rxp 0 40f
cn rxn 0 40f

* probe at mid code on a VDDR forced to the pass device's ceiling, 30 mV below vdd, so its
* threshold stands for VLT0 (the later stages move it by a few millivolts at most)
vceil vceil 0 {vdd-0.03}
rprobe padsrc probe 100
xp probe vcal cal vdd 0 0 0 0 0 nbias pbias vceil rxpp rxnp vdd 0 rx_afe
cpp rxpp 0 40f
cnp rxnp 0 40f

.control
* mid code, and the probe
dc vpad 0.5 0.95 0.002
let d = v(rxp)-v(rxn)
let dp = v(rxpp)-v(rxnp)
wrdata single_mid.dat d dp
meas dc threshold when d=0

* code 63, sign up and full magnitude, about 67 mV above mid code
alter rhi4 = 1
alter rlo4 = 1e12
alter rhi3 = 1
alter rlo3 = 1e12
alter rhi2 = 1
alter rlo2 = 1e12
alter rhi1 = 1
alter rlo1 = 1e12
alter rhi0 = 1
alter rlo0 = 1e12
dc vpad 0.58 0.75 0.001
let d = v(rxp)-v(rxn)
wrdata single_up.dat d

* code 31, sign down and full magnitude, about 67 mV below it
alter rhi5 = 1e12
alter rlo5 = 1
dc vpad 0.45 0.62 0.001
let d = v(rxp)-v(rxn)
wrdata single_down.dat d

* R_os times the gate node from Im(v(pad)/v(gin)) at 1 GHz, mid code, pad forced at the threshold
alter rhi5 = 1
alter rlo5 = 1e12
alter rhi4 = 1e12
alter rlo4 = 1
alter rhi3 = 1e12
alter rlo3 = 1
alter rhi2 = 1e12
alter rlo2 = 1
alter rhi1 = 1e12
alter rlo1 = 1
alter rhi0 = 1e12
alter rlo0 = 1
let pad_dc = dc1.threshold
alter vpad dc = pad_dc
alter rdrv = 1e-3
ac lin 1 1e9 1e9
let ratio_imag = imag(v(pad)/v(xa.gin))
print ratio_imag
.endc
.end
