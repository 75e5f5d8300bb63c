* rx bench: pad to rxp-rxn delay with PRBS7 at 2 Gb/s
.include corner.sp
.include pattern.sp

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

* the driver's output resistance, then pad metal and ESD
rdrv data pad 40
cpad pad 0 180f
xa pad vcal cal code_on code_off code_off code_off code_off code_off nbias pbias vddr rxp rxn vdd 0 rx_afe

* two sampler inputs and 20 fF of wire on each output
cp rxp 0 40f
cn rxn 0 40f

.control
tran 5p 70.5n 0 20p
set wr_singlescale
set wr_vecnames
wrdata rx_prbs.txt v(pad) v(rxp) v(rxn) v(vddr)
.endc
.end
