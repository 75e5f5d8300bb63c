* loop bench: VDDR loop gain by double injection, supply rejection, load and supply steps
* loop_state.sp holds the supply, the loop's instance with its break, the pad patterns and the
* load step. Logic levels are vdd times a gain of 0 or 1, so they follow vdd in every run.
.include corner.sp
.include loop_state.sp

* reference through the source impedance of a resistive reference
vref_src vref_src 0 0.6
rvref vref_src vref 2k
iib vdd ibias 10u
een en 0 vdd 0 1

* loop break at the error amplifier's input, series voltage and shunt current
vinj amp_in vlt dc 0 ac 0
iinj 0 amp_in dc 0 ac 0

* calibration switches and offset codes, mid code (32) in mission. In calibration receivers 1 to 4
* (codes a5 to a0) sit above their trip and 5 to 8 (codes b5 to b0) below it.
ecal cal 0 vdd 0 0
emission mission 0 vdd 0 0
ehigh high 0 vdd 0 1
ea5 a5 0 vdd 0 1
ea4 a4 0 vdd 0 0
ea3 a3 0 vdd 0 0
ea2 a2 0 vdd 0 0
ea1 a1 0 vdd 0 0
ea0 a0 0 vdd 0 0
eb5 b5 0 vdd 0 1
eb4 b4 0 vdd 0 0
eb3 b3 0 vdd 0 0
eb2 b2 0 vdd 0 0
eb1 b1 0 vdd 0 0
eb0 b0 0 vdd 0 0

* receivers' share of VDDR, read through a probe
vprobe vddr vddr_rx 0

* eight data bits through the driver's 40 ohm onto 180 fF of pad, and the strobe's pad
rdrv1 dq1 pad1 40
rdrv2 dq2 pad2 40
rdrv3 dq3 pad3 40
rdrv4 dq4 pad4 40
rdrv5 dq5 pad5 40
rdrv6 dq6 pad6 40
rdrv7 dq7 pad7 40
rdrv8 dq8 pad8 40
rdrv9 dqs pad9 40
cpad1 pad1 0 180f
cpad2 pad2 0 180f
cpad3 pad3 0 180f
cpad4 pad4 0 180f
cpad5 pad5 0 180f
cpad6 pad6 0 180f
cpad7 pad7 0 180f
cpad8 pad8 0 180f
cpad9 pad9 0 180f
xa1 pad1 vcal cal a5 a4 a3 a2 a1 a0 nbias pbias vddr_rx p1 n1 vdd 0 rx_afe
xa2 pad2 vcal cal a5 a4 a3 a2 a1 a0 nbias pbias vddr_rx p2 n2 vdd 0 rx_afe
xa3 pad3 vcal cal a5 a4 a3 a2 a1 a0 nbias pbias vddr_rx p3 n3 vdd 0 rx_afe
xa4 pad4 vcal cal a5 a4 a3 a2 a1 a0 nbias pbias vddr_rx p4 n4 vdd 0 rx_afe
xa5 pad5 vcal cal b5 b4 b3 b2 b1 b0 nbias pbias vddr_rx p5 n5 vdd 0 rx_afe
xa6 pad6 vcal cal b5 b4 b3 b2 b1 b0 nbias pbias vddr_rx p6 n6 vdd 0 rx_afe
xa7 pad7 vcal cal b5 b4 b3 b2 b1 b0 nbias pbias vddr_rx p7 n7 vdd 0 rx_afe
xa8 pad8 vcal cal b5 b4 b3 b2 b1 b0 nbias pbias vddr_rx p8 n8 vdd 0 rx_afe
xa9 pad9 vcal mission high 0 0 0 0 0 nbias pbias vddr_rx p9 n9 vdd 0 rx_afe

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
set wr_singlescale
set wr_vecnames
set strict_errorhandling

* supply steps with every pad resting low, then every bit toggling with a load step on VDDR
tran 5p 70n 0 25p
wrdata steps.txt v(vddr) v(vdd) v(vlt) v(vref)
meas tran rx_idle avg i(vprobe) from=0.2n to=0.9n
meas tran rx_toggle avg i(vprobe) from=50n to=70n
let toggle_load = rx_toggle - rx_idle + 100u
print toggle_load
set toggle_load = $&toggle_load

* mission idle
alter @vinj[acmag] = 1
ac dec 10 1 100g
let vx_re = real(v(amp_in))
let vx_im = imag(v(amp_in))
let vy_re = real(v(vlt))
let vy_im = imag(v(vlt))
wrdata idle_voltage.txt vx_re vx_im vy_re vy_im
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 10 1 100g
let iv_re = real(i(vinj))
let iv_im = imag(i(vinj))
wrdata idle_current.txt iv_re iv_im
alter @iinj[acmag] = 0
alter @vdd[acmag] = 1
ac dec 10 1 100g
let vddr_re = real(v(vddr))
let vddr_im = imag(v(vddr))
let vlt_re = real(v(vlt))
let vlt_im = imag(v(vlt))
wrdata idle_supply.txt vddr_re vddr_im vlt_re vlt_im
alter @vdd[acmag] = 0

* toggling, as the idle byte with a DC sink of the toggling receivers' extra current and the step
alter iload dc = $toggle_load
alter @vinj[acmag] = 1
ac dec 10 1 100g
let vx_re = real(v(amp_in))
let vx_im = imag(v(amp_in))
let vy_re = real(v(vlt))
let vy_im = imag(v(vlt))
wrdata toggle_voltage.txt vx_re vx_im vy_re vy_im
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 10 1 100g
let iv_re = real(i(vinj))
let iv_im = imag(i(vinj))
wrdata toggle_current.txt iv_re iv_im
alter @iinj[acmag] = 0
alter iload dc = 0

* calibration: drivers off, pads on vref through the calibration switch
alter rdrv1 = 1e9
alter rdrv2 = 1e9
alter rdrv3 = 1e9
alter rdrv4 = 1e9
alter rdrv5 = 1e9
alter rdrv6 = 1e9
alter rdrv7 = 1e9
alter rdrv8 = 1e9
alter @ecal[gain] = 1

* Trip search with all eight receivers at one signed code, -31 to 31. A code above the trip sets
* the threshold above vref, so receiver 1 reads low. Trip codes at -32 or 32 lie outside the DAC.
set below = -32
set above = 32
repeat 6
let code = floor(($below + $above)/2)
let sign = code >= 0
let magnitude = abs(code)
let bit4 = floor(magnitude/16) - 2*floor(magnitude/32)
let bit3 = floor(magnitude/8) - 2*floor(magnitude/16)
let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
let bit0 = floor(magnitude/1) - 2*floor(magnitude/2)
alter @ea5[gain] = $&sign
alter @ea4[gain] = $&bit4
alter @ea3[gain] = $&bit3
alter @ea2[gain] = $&bit2
alter @ea1[gain] = $&bit1
alter @ea0[gain] = $&bit0
alter @eb5[gain] = $&sign
alter @eb4[gain] = $&bit4
alter @eb3[gain] = $&bit3
alter @eb2[gain] = $&bit2
alter @eb1[gain] = $&bit1
alter @eb0[gain] = $&bit0
set trial = "$&code"
op
let d1 = v(p1)-v(n1)
if d1 < 0
set above = $trial
else
set below = $trial
end
end
echo "trip_above = $above"
echo "trip_below = $below"

* Receivers 1 to 4 one code past the first code above the trip, 5 to 8 one code below the last
* code under it, so that each sits one to two codes from the trip. Codes next to the trip gave a
* loop gain of -10.8 at ff_cold, the sign of an operating point that only balances there.
let code = $above + 1
let sign = code >= 0
let magnitude = abs(code)
let bit4 = floor(magnitude/16) - 2*floor(magnitude/32)
let bit3 = floor(magnitude/8) - 2*floor(magnitude/16)
let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
let bit0 = floor(magnitude/1) - 2*floor(magnitude/2)
alter @ea5[gain] = $&sign
alter @ea4[gain] = $&bit4
alter @ea3[gain] = $&bit3
alter @ea2[gain] = $&bit2
alter @ea1[gain] = $&bit1
alter @ea0[gain] = $&bit0
let code = $below - 1
let sign = code >= 0
let magnitude = abs(code)
let bit4 = floor(magnitude/16) - 2*floor(magnitude/32)
let bit3 = floor(magnitude/8) - 2*floor(magnitude/16)
let bit2 = floor(magnitude/4) - 2*floor(magnitude/8)
let bit1 = floor(magnitude/2) - 2*floor(magnitude/4)
let bit0 = floor(magnitude/1) - 2*floor(magnitude/2)
alter @eb5[gain] = $&sign
alter @eb4[gain] = $&bit4
alter @eb3[gain] = $&bit3
alter @eb2[gain] = $&bit2
alter @eb1[gain] = $&bit1
alter @eb0[gain] = $&bit0
op
let d1 = v(p1)-v(n1)
let d2 = v(p2)-v(n2)
let d3 = v(p3)-v(n3)
let d4 = v(p4)-v(n4)
let d5 = v(p5)-v(n5)
let d6 = v(p6)-v(n6)
let d7 = v(p7)-v(n7)
let d8 = v(p8)-v(n8)
print d1 d2 d3 d4 d5 d6 d7 d8
alter @vinj[acmag] = 1
ac dec 10 1 100g
let vx_re = real(v(amp_in))
let vx_im = imag(v(amp_in))
let vy_re = real(v(vlt))
let vy_im = imag(v(vlt))
wrdata cal_voltage.txt vx_re vx_im vy_re vy_im
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 10 1 100g
let iv_re = real(i(vinj))
let iv_im = imag(i(vinj))
wrdata cal_current.txt iv_re iv_im
.endc
.end
