* char: strobe delay line and clock split with the byte's clock load, a code sweep in one run
* char_strobe_data.inc holds the line input (standing for the strobe receiver's output), the
* 127 select waveforms, the run length and the byte's clock pins (byte_clock_pins.sp).
.include char_corner.inc
.include char_strobe_data.inc

* Nets are not named vdd here: with a .param in an include after the header, ngspice
* reads a net of a parameter's name as the parameter.
vck vdd_ck 0 {vdd}

xdly in
+ sel126 sel125 sel124 sel123 sel122 sel121 sel120 sel119 sel118 sel117 sel116 sel115 sel114
+ sel113 sel112 sel111 sel110 sel109 sel108 sel107 sel106 sel105 sel104 sel103 sel102 sel101
+ sel100 sel99 sel98 sel97 sel96 sel95 sel94 sel93 sel92 sel91 sel90 sel89 sel88
+ sel87 sel86 sel85 sel84 sel83 sel82 sel81 sel80 sel79 sel78 sel77 sel76 sel75
+ sel74 sel73 sel72 sel71 sel70 sel69 sel68 sel67 sel66 sel65 sel64 sel63 sel62
+ sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49
+ sel48 sel47 sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36
+ sel35 sel34 sel33 sel32 sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23
+ sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10
+ sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ line vdd_ck 0 dly_line
cwline line 0 10f
xck line clke clko vdd_ck 0 rx_ckdist

* Clock load of the whole byte, the same pins the lane bench hangs on clke and clko. Capacitor
* estimates of these pins with a clock wire put clke 23 ps later at tt than the pins themselves.
vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xdiv clko rst div2 div4 vdd_ck 0 clk_div
xbyte clke clko div4 vdd_ck 0 bit_clock_pins m=8

* One bit's clock pins: both samplers, the retiming latches and the deserialisers' clock
* buffers (sizes as in rx_deser4). Each instance inside says m=1, so the multiplier reaches it.
.subckt bit_clock_pins clke clko clk4 vdd vss
xse vdd vss clke se seb vdd vss rx_sampler m=1
xso vdd vss clko so sob vdd vss rx_sampler m=1
xle se clko latched_even vdd vss rx_latch m=1
xlo so clko latched_odd vdd vss rx_latch m=1
cwse se vss 4f
cwso so vss 4f
xde clke clk4 vdd vss deser_clock_pins m=1
xdo clke clk4 vdd vss deser_clock_pins m=1
.ends bit_clock_pins


.control
set wr_vecnames
set wr_singlescale
tran 10p $&strobe_stop 0 $&strobe_max_step
wrdata char_strobe.txt v(in) v(line) v(clke) v(clko)
.endc
.end
