* char: strobe delay line and clock split with the byte's clock load, a code sweep in one run
* char_strobe_data.inc holds the line input (standing for the strobe receiver's output), the
* 127 select waveforms and the run length.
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

* clock split and divider with the byte's clock trunk, and the eight DQ bits' clock pins with
* their branches, the same parents as in the lane
vrst rst 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
xclocks line rst clke clko div4 div2 vdd_ck 0 dqs_clocks
xbyte vdd_ck 0 clke clko div4 vdd_ck 0 dq_rx_clock_load m=8

.control
set wr_vecnames
set wr_singlescale
tran 10p $&strobe_stop 0 $&strobe_max_step
wrdata char_strobe.txt v(in) v(line) v(clke) v(clko)
.endc
.end
