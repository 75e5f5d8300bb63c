* Strobe delay line with thermometer-switched loads
.subckt dly_line in
+ sel126 sel125 sel124 sel123 sel122 sel121 sel120 sel119 sel118 sel117 sel116 sel115 sel114 sel113 sel112 sel111
+ sel110 sel109 sel108 sel107 sel106 sel105 sel104 sel103 sel102 sel101 sel100 sel99 sel98 sel97 sel96 sel95
+ sel94 sel93 sel92 sel91 sel90 sel89 sel88 sel87 sel86 sel85 sel84 sel83 sel82 sel81 sel80 sel79
+ sel78 sel77 sel76 sel75 sel74 sel73 sel72 sel71 sel70 sel69 sel68 sel67 sel66 sel65 sel64 sel63
+ sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54 sel53 sel52 sel51 sel50 sel49 sel48 sel47
+ sel46 sel45 sel44 sel43 sel42 sel41 sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32 sel31
+ sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15
+ sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ out vdd vss

* input buffer
XPI n0 in vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XNI n0 in vss vss sg13_lv_nmos w=0.65u l=0.13u

* loaded stages
XP1 n1 n0 vdd vdd sg13_lv_pmos w=1.3u l=0.13u  $ P/N 2 evens the rise and fall steps of a load
XN1 n1 n0 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP2 n2 n1 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN2 n2 n1 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP3 n3 n2 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN3 n3 n2 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP4 n4 n3 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN4 n4 n3 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP5 n5 n4 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN5 n5 n4 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP6 n6 n5 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN6 n6 n5 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP7 n7 n6 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN7 n7 n6 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP8 n8 n7 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN8 n8 n7 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP9 n9 n8 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN9 n9 n8 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP10 n10 n9 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN10 n10 n9 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP11 n11 n10 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN11 n11 n10 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP12 n12 n11 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN12 n12 n11 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP13 n13 n12 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN13 n13 n12 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP14 n14 n13 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN14 n14 n13 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP15 n15 n14 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN15 n15 n14 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP16 n16 n15 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN16 n16 n15 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP17 n17 n16 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN17 n17 n16 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP18 n18 n17 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN18 n18 n17 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP19 n19 n18 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN19 n19 n18 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP20 n20 n19 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN20 n20 n19 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP21 n21 n20 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN21 n21 n20 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP22 n22 n21 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN22 n22 n21 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP23 n23 n22 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN23 n23 n22 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP24 n24 n23 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN24 n24 n23 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP25 n25 n24 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN25 n25 n24 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP26 n26 n25 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN26 n26 n25 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP27 n27 n26 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN27 n27 n26 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP28 n28 n27 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN28 n28 n27 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP29 n29 n28 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN29 n29 n28 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP30 n30 n29 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN30 n30 n29 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP31 n31 n30 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN31 n31 n30 vss vss sg13_lv_nmos w=0.65u l=0.13u
XP32 n32 n31 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XN32 n32 n31 vss vss sg13_lv_nmos w=0.65u l=0.13u

* output buffer, sharp edges into the clock splitter
XPO1 o1 n32 vdd vdd sg13_lv_pmos w=1.3u l=0.13u
XNO1 o1 n32 vss vss sg13_lv_nmos w=0.65u l=0.13u
XPO2 o2 o1 vdd vdd sg13_lv_pmos w=2.2u l=0.13u
XNO2 o2 o1 vss vss sg13_lv_nmos w=1u l=0.13u
XPO3 out o2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XNO3 out o2 vss vss sg13_lv_nmos w=2u l=0.13u

* unit loads
* Code bit i hangs on stage i mod 32 + 1, so adjacent codes alternate between rising
* and falling nodes and the duty-cycle error never exceeds one load's rise-fall difference.
* The switch sits at the capacitor's ground end, where it has full gate drive over the
* whole swing, so a load slows both edges alike. An off load floats on its junction.
* A load switched on under a high node pulls it down by about a tenth of VDD, and the
* stage restores it within about 300 ps. An edge passing meanwhile moves by less than a step.
XC0 n1 b0 cap_cmim w=1.45u l=1.45u  $ step of about 21 ps at ss_hot
XS0 b0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u  $ on-resistance well below the stage's
XC1 n2 b1 cap_cmim w=1.45u l=1.45u
XS1 b1 sel1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC2 n3 b2 cap_cmim w=1.45u l=1.45u
XS2 b2 sel2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC3 n4 b3 cap_cmim w=1.45u l=1.45u
XS3 b3 sel3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC4 n5 b4 cap_cmim w=1.45u l=1.45u
XS4 b4 sel4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC5 n6 b5 cap_cmim w=1.45u l=1.45u
XS5 b5 sel5 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC6 n7 b6 cap_cmim w=1.45u l=1.45u
XS6 b6 sel6 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC7 n8 b7 cap_cmim w=1.45u l=1.45u
XS7 b7 sel7 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC8 n9 b8 cap_cmim w=1.45u l=1.45u
XS8 b8 sel8 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC9 n10 b9 cap_cmim w=1.45u l=1.45u
XS9 b9 sel9 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC10 n11 b10 cap_cmim w=1.45u l=1.45u
XS10 b10 sel10 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC11 n12 b11 cap_cmim w=1.45u l=1.45u
XS11 b11 sel11 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC12 n13 b12 cap_cmim w=1.45u l=1.45u
XS12 b12 sel12 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC13 n14 b13 cap_cmim w=1.45u l=1.45u
XS13 b13 sel13 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC14 n15 b14 cap_cmim w=1.45u l=1.45u
XS14 b14 sel14 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC15 n16 b15 cap_cmim w=1.45u l=1.45u
XS15 b15 sel15 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC16 n17 b16 cap_cmim w=1.45u l=1.45u
XS16 b16 sel16 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC17 n18 b17 cap_cmim w=1.45u l=1.45u
XS17 b17 sel17 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC18 n19 b18 cap_cmim w=1.45u l=1.45u
XS18 b18 sel18 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC19 n20 b19 cap_cmim w=1.45u l=1.45u
XS19 b19 sel19 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC20 n21 b20 cap_cmim w=1.45u l=1.45u
XS20 b20 sel20 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC21 n22 b21 cap_cmim w=1.45u l=1.45u
XS21 b21 sel21 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC22 n23 b22 cap_cmim w=1.45u l=1.45u
XS22 b22 sel22 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC23 n24 b23 cap_cmim w=1.45u l=1.45u
XS23 b23 sel23 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC24 n25 b24 cap_cmim w=1.45u l=1.45u
XS24 b24 sel24 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC25 n26 b25 cap_cmim w=1.45u l=1.45u
XS25 b25 sel25 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC26 n27 b26 cap_cmim w=1.45u l=1.45u
XS26 b26 sel26 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC27 n28 b27 cap_cmim w=1.45u l=1.45u
XS27 b27 sel27 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC28 n29 b28 cap_cmim w=1.45u l=1.45u
XS28 b28 sel28 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC29 n30 b29 cap_cmim w=1.45u l=1.45u
XS29 b29 sel29 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC30 n31 b30 cap_cmim w=1.45u l=1.45u
XS30 b30 sel30 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC31 n32 b31 cap_cmim w=1.45u l=1.45u
XS31 b31 sel31 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC32 n1 b32 cap_cmim w=1.45u l=1.45u
XS32 b32 sel32 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC33 n2 b33 cap_cmim w=1.45u l=1.45u
XS33 b33 sel33 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC34 n3 b34 cap_cmim w=1.45u l=1.45u
XS34 b34 sel34 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC35 n4 b35 cap_cmim w=1.45u l=1.45u
XS35 b35 sel35 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC36 n5 b36 cap_cmim w=1.45u l=1.45u
XS36 b36 sel36 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC37 n6 b37 cap_cmim w=1.45u l=1.45u
XS37 b37 sel37 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC38 n7 b38 cap_cmim w=1.45u l=1.45u
XS38 b38 sel38 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC39 n8 b39 cap_cmim w=1.45u l=1.45u
XS39 b39 sel39 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC40 n9 b40 cap_cmim w=1.45u l=1.45u
XS40 b40 sel40 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC41 n10 b41 cap_cmim w=1.45u l=1.45u
XS41 b41 sel41 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC42 n11 b42 cap_cmim w=1.45u l=1.45u
XS42 b42 sel42 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC43 n12 b43 cap_cmim w=1.45u l=1.45u
XS43 b43 sel43 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC44 n13 b44 cap_cmim w=1.45u l=1.45u
XS44 b44 sel44 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC45 n14 b45 cap_cmim w=1.45u l=1.45u
XS45 b45 sel45 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC46 n15 b46 cap_cmim w=1.45u l=1.45u
XS46 b46 sel46 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC47 n16 b47 cap_cmim w=1.45u l=1.45u
XS47 b47 sel47 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC48 n17 b48 cap_cmim w=1.45u l=1.45u
XS48 b48 sel48 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC49 n18 b49 cap_cmim w=1.45u l=1.45u
XS49 b49 sel49 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC50 n19 b50 cap_cmim w=1.45u l=1.45u
XS50 b50 sel50 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC51 n20 b51 cap_cmim w=1.45u l=1.45u
XS51 b51 sel51 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC52 n21 b52 cap_cmim w=1.45u l=1.45u
XS52 b52 sel52 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC53 n22 b53 cap_cmim w=1.45u l=1.45u
XS53 b53 sel53 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC54 n23 b54 cap_cmim w=1.45u l=1.45u
XS54 b54 sel54 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC55 n24 b55 cap_cmim w=1.45u l=1.45u
XS55 b55 sel55 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC56 n25 b56 cap_cmim w=1.45u l=1.45u
XS56 b56 sel56 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC57 n26 b57 cap_cmim w=1.45u l=1.45u
XS57 b57 sel57 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC58 n27 b58 cap_cmim w=1.45u l=1.45u
XS58 b58 sel58 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC59 n28 b59 cap_cmim w=1.45u l=1.45u
XS59 b59 sel59 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC60 n29 b60 cap_cmim w=1.45u l=1.45u
XS60 b60 sel60 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC61 n30 b61 cap_cmim w=1.45u l=1.45u
XS61 b61 sel61 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC62 n31 b62 cap_cmim w=1.45u l=1.45u
XS62 b62 sel62 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC63 n32 b63 cap_cmim w=1.45u l=1.45u
XS63 b63 sel63 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC64 n1 b64 cap_cmim w=1.45u l=1.45u
XS64 b64 sel64 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC65 n2 b65 cap_cmim w=1.45u l=1.45u
XS65 b65 sel65 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC66 n3 b66 cap_cmim w=1.45u l=1.45u
XS66 b66 sel66 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC67 n4 b67 cap_cmim w=1.45u l=1.45u
XS67 b67 sel67 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC68 n5 b68 cap_cmim w=1.45u l=1.45u
XS68 b68 sel68 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC69 n6 b69 cap_cmim w=1.45u l=1.45u
XS69 b69 sel69 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC70 n7 b70 cap_cmim w=1.45u l=1.45u
XS70 b70 sel70 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC71 n8 b71 cap_cmim w=1.45u l=1.45u
XS71 b71 sel71 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC72 n9 b72 cap_cmim w=1.45u l=1.45u
XS72 b72 sel72 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC73 n10 b73 cap_cmim w=1.45u l=1.45u
XS73 b73 sel73 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC74 n11 b74 cap_cmim w=1.45u l=1.45u
XS74 b74 sel74 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC75 n12 b75 cap_cmim w=1.45u l=1.45u
XS75 b75 sel75 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC76 n13 b76 cap_cmim w=1.45u l=1.45u
XS76 b76 sel76 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC77 n14 b77 cap_cmim w=1.45u l=1.45u
XS77 b77 sel77 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC78 n15 b78 cap_cmim w=1.45u l=1.45u
XS78 b78 sel78 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC79 n16 b79 cap_cmim w=1.45u l=1.45u
XS79 b79 sel79 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC80 n17 b80 cap_cmim w=1.45u l=1.45u
XS80 b80 sel80 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC81 n18 b81 cap_cmim w=1.45u l=1.45u
XS81 b81 sel81 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC82 n19 b82 cap_cmim w=1.45u l=1.45u
XS82 b82 sel82 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC83 n20 b83 cap_cmim w=1.45u l=1.45u
XS83 b83 sel83 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC84 n21 b84 cap_cmim w=1.45u l=1.45u
XS84 b84 sel84 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC85 n22 b85 cap_cmim w=1.45u l=1.45u
XS85 b85 sel85 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC86 n23 b86 cap_cmim w=1.45u l=1.45u
XS86 b86 sel86 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC87 n24 b87 cap_cmim w=1.45u l=1.45u
XS87 b87 sel87 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC88 n25 b88 cap_cmim w=1.45u l=1.45u
XS88 b88 sel88 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC89 n26 b89 cap_cmim w=1.45u l=1.45u
XS89 b89 sel89 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC90 n27 b90 cap_cmim w=1.45u l=1.45u
XS90 b90 sel90 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC91 n28 b91 cap_cmim w=1.45u l=1.45u
XS91 b91 sel91 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC92 n29 b92 cap_cmim w=1.45u l=1.45u
XS92 b92 sel92 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC93 n30 b93 cap_cmim w=1.45u l=1.45u
XS93 b93 sel93 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC94 n31 b94 cap_cmim w=1.45u l=1.45u
XS94 b94 sel94 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC95 n32 b95 cap_cmim w=1.45u l=1.45u
XS95 b95 sel95 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC96 n1 b96 cap_cmim w=1.45u l=1.45u
XS96 b96 sel96 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC97 n2 b97 cap_cmim w=1.45u l=1.45u
XS97 b97 sel97 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC98 n3 b98 cap_cmim w=1.45u l=1.45u
XS98 b98 sel98 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC99 n4 b99 cap_cmim w=1.45u l=1.45u
XS99 b99 sel99 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC100 n5 b100 cap_cmim w=1.45u l=1.45u
XS100 b100 sel100 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC101 n6 b101 cap_cmim w=1.45u l=1.45u
XS101 b101 sel101 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC102 n7 b102 cap_cmim w=1.45u l=1.45u
XS102 b102 sel102 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC103 n8 b103 cap_cmim w=1.45u l=1.45u
XS103 b103 sel103 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC104 n9 b104 cap_cmim w=1.45u l=1.45u
XS104 b104 sel104 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC105 n10 b105 cap_cmim w=1.45u l=1.45u
XS105 b105 sel105 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC106 n11 b106 cap_cmim w=1.45u l=1.45u
XS106 b106 sel106 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC107 n12 b107 cap_cmim w=1.45u l=1.45u
XS107 b107 sel107 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC108 n13 b108 cap_cmim w=1.45u l=1.45u
XS108 b108 sel108 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC109 n14 b109 cap_cmim w=1.45u l=1.45u
XS109 b109 sel109 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC110 n15 b110 cap_cmim w=1.45u l=1.45u
XS110 b110 sel110 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC111 n16 b111 cap_cmim w=1.45u l=1.45u
XS111 b111 sel111 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC112 n17 b112 cap_cmim w=1.45u l=1.45u
XS112 b112 sel112 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC113 n18 b113 cap_cmim w=1.45u l=1.45u
XS113 b113 sel113 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC114 n19 b114 cap_cmim w=1.45u l=1.45u
XS114 b114 sel114 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC115 n20 b115 cap_cmim w=1.45u l=1.45u
XS115 b115 sel115 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC116 n21 b116 cap_cmim w=1.45u l=1.45u
XS116 b116 sel116 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC117 n22 b117 cap_cmim w=1.45u l=1.45u
XS117 b117 sel117 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC118 n23 b118 cap_cmim w=1.45u l=1.45u
XS118 b118 sel118 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC119 n24 b119 cap_cmim w=1.45u l=1.45u
XS119 b119 sel119 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC120 n25 b120 cap_cmim w=1.45u l=1.45u
XS120 b120 sel120 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC121 n26 b121 cap_cmim w=1.45u l=1.45u
XS121 b121 sel121 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC122 n27 b122 cap_cmim w=1.45u l=1.45u
XS122 b122 sel122 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC123 n28 b123 cap_cmim w=1.45u l=1.45u
XS123 b123 sel123 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC124 n29 b124 cap_cmim w=1.45u l=1.45u
XS124 b124 sel124 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC125 n30 b125 cap_cmim w=1.45u l=1.45u
XS125 b125 sel125 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC126 n31 b126 cap_cmim w=1.45u l=1.45u
XS126 b126 sel126 vss vss sg13_lv_nmos w=0.5u l=0.13u
* dummy load, keeps the off-state loading of every stage equal
XC127 n32 b127 cap_cmim w=1.45u l=1.45u
XS127 b127 vss vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends dly_line
