* push-pull pad driver with break-before-make pre-driver
.subckt tx_driver d oe pad vdd vss

* enable
XOEN oeb oe vss vss sg13_lv_nmos w=0.3u l=0.13u
XOEP oeb oe vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* pull-up request
XRP1N rpn1 d vss vss sg13_lv_nmos w=1.5u l=0.13u $ d input about 13 fF
XRP2N rpb oe rpn1 vss sg13_lv_nmos w=1.5u l=0.13u
XRP1P rpb d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XRP2P rpb oe vdd vdd sg13_lv_pmos w=1.5u l=0.13u
XRP3N rp rpb vss vss sg13_lv_nmos w=6.2u l=0.13u ng=3
XRP3P rp rpb vdd vdd sg13_lv_pmos w=12.4u l=0.13u ng=3

* pull-down request
XRN1P rnp1 d vdd vdd sg13_lv_pmos w=3u l=0.13u
XRN2P rn oeb rnp1 vdd sg13_lv_pmos w=3u l=0.13u
XRN1N rn d vss vss sg13_lv_nmos w=0.75u l=0.13u
XRN2N rn oeb vss vss sg13_lv_nmos w=0.75u l=0.13u
XRN3N rnb rn vss vss sg13_lv_nmos w=4.65u l=0.13u ng=3
XRN3P rnb rn vdd vdd sg13_lv_pmos w=9.3u l=0.13u ng=3

* Each output gate is switched off by one wide device and switched on through a two-device
* stack that also waits for the sense inverter on the other gate. The output devices therefore
* never conduct together, and the stacks set the pad edge rate.

* off sensing
XSNN ngoff ng vss vss sg13_lv_nmos w=3.1u l=0.13u
XSNP ngoff ng vdd vdd sg13_lv_pmos w=6.2u l=0.13u
XSPN pgon pg vss vss sg13_lv_nmos w=4.65u l=0.13u
XSPP pgon pg vdd vdd sg13_lv_pmos w=6.2u l=0.13u

* pull-up gate
XGP1P pg rp vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 $ fast turn-off of the output PMOS
XGP2P pg ngoff vdd vdd sg13_lv_pmos w=7.2u l=0.13u
XGP1N pg rp gpn vss sg13_lv_nmos w=28.8u l=0.13u ng=10 $ stack sets the pad rising edge
XGP2N gpn ngoff vss vss sg13_lv_nmos w=28.8u l=0.13u ng=10
C_wire_pg pg vss 24f $ 150 um of M2 along the output device

* pull-down gate
XGN1N ng rnb vss vss sg13_lv_nmos w=14.4u l=0.13u ng=5 $ fast turn-off of the output NMOS
XGN2N ng pgon vss vss sg13_lv_nmos w=3.6u l=0.13u
XGN1P ng rnb gnp vdd sg13_lv_pmos w=48u l=0.13u ng=12 $ stack sets the pad falling edge
XGN2P gnp pgon vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12
C_wire_ng ng vss 14.4f $ 72 um of M2 along the output device

* output stage
* The devices carry about a quarter of the 40 ohm and a shared rppd the rest. rppd moves only
* -7 to +8 % over the corners, where devices sized alone for 40 ohm move from 0.68 to 1.49 times
* their tt value, so the stage holds 40 ohm +-20 % without calibration.
XOUTP mid pg vdd vdd sg13_lv_pmos w=225u l=0.13u ng=75 $ 10 ohm at tt with the pad at mid-rail
XOUTN mid ng vss vss sg13_lv_nmos w=90u l=0.13u ng=30 $ 8 ohm at tt with the pad at mid-rail
XRSER mid pad vss rppd w=40u l=4.26u $ 29 ohm, length centres the corner spread on 40 ohm

.ends tx_driver
