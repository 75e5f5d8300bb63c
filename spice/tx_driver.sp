* push-pull pad driver with break-before-make pre-driver
.subckt tx_driver d oe pad vdd vss

* enable
XOEN oeb oe vss vss sg13_lv_nmos w=0.3u l=0.13u
XOEP oeb oe vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* pull-up request
XRP1N rpn1 d vss vss sg13_lv_nmos w=1u l=0.13u $ d input kept near 9 fF
XRP2N rpb oe rpn1 vss sg13_lv_nmos w=1u l=0.13u
XRP1P rpb d vdd vdd sg13_lv_pmos w=1u l=0.13u
XRP2P rpb oe vdd vdd sg13_lv_pmos w=1u l=0.13u
XRP3N rp rpb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XRP3P rp rpb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2

* pull-down request
XRN1P rnp1 d vdd vdd sg13_lv_pmos w=2u l=0.13u
XRN2P rn oeb rnp1 vdd sg13_lv_pmos w=2u l=0.13u
XRN1N rn d vss vss sg13_lv_nmos w=0.5u l=0.13u
XRN2N rn oeb vss vss sg13_lv_nmos w=0.5u l=0.13u
XRN3N rnb rn vss vss sg13_lv_nmos w=3u l=0.13u ng=2
XRN3P rnb rn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* Each output gate is switched off by one wide device and switched on through a two-device
* stack that also waits for the sense inverter on the other gate. The output devices therefore
* never conduct together, and the stacks set the pad edge rate.

* off sensing
XSNN ngoff ng vss vss sg13_lv_nmos w=2u l=0.13u
XSNP ngoff ng vdd vdd sg13_lv_pmos w=4u l=0.13u
XSPN pgon pg vss vss sg13_lv_nmos w=3u l=0.13u
XSPP pgon pg vdd vdd sg13_lv_pmos w=4u l=0.13u

* pull-up gate
XGP1P pg rp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=5 $ fast turn-off of the output PMOS
XGP2P pg ngoff vdd vdd sg13_lv_pmos w=3u l=0.13u
XGP1N pg rp gpn vss sg13_lv_nmos w=12u l=0.13u ng=4 $ stack sets the pad rising edge
XGP2N gpn ngoff vss vss sg13_lv_nmos w=12u l=0.13u ng=4
C_wire_pg pg vss 10f $ 60 um of M2 along the output device

* pull-down gate
XGN1N ng rnb vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ fast turn-off of the output NMOS
XGN2N ng pgon vss vss sg13_lv_nmos w=1.5u l=0.13u
XGN1P ng rnb gnp vdd sg13_lv_pmos w=20u l=0.13u ng=5 $ stack sets the pad falling edge
XGN2P gnp pgon vdd vdd sg13_lv_pmos w=20u l=0.13u ng=5
C_wire_ng ng vss 6f $ 30 um of M2 along the output device

* output stage
XOUTP pad pg vdd vdd sg13_lv_pmos w=90u l=0.13u ng=30 $ 40 ohm at mid-rail, tt
XOUTN pad ng vss vss sg13_lv_nmos w=39u l=0.13u ng=13 $ 40 ohm at mid-rail, tt

.ends tx_driver
