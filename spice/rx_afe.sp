* rx_afe: replica-biased inverter receiver with offset DAC
.subckt rx_afe pad vref cal os5 os4 os3 os2 os1 os0 nbias pbias vddr rxp rxn vdd vss

* control complements
XMIcaln calb cal vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIcalp calb cal vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIos5n os5b os5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIos5p os5b os5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIos4n os4b os4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIos4p os4b os4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIos3n os3b os3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIos3p os3b os3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIos2n os2b os2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIos2p os2b os2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIos1n os1b os1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIos1p os1b os1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMIos0n os0b os0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMIos0p os0b os0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* calibration switch, pad tied to vref while cal is high
XMCN pad cal vref vss sg13_lv_nmos w=20u l=0.2u ng=10  $ about 190 ohm at mid-rail, so DAC mismatch current moves the pad little in calibration
XMCP pad calb vref vdd sg13_lv_pmos w=40u l=0.2u ng=20

* offset resistor
XROS pad gin vss rsil w=0.5u l=28u  $ about 400 ohm, so a 6 uA step moves the threshold 2.5 mV

* offset DAC, 6 uA LSB, with a source array and a sink array on each of pad and gin
* os5 high sources the current into pad and sinks it from gin, so gin sits I*R_os below the pad
* and the threshold at the pad moves up. os5 low reverses both and moves it down.
* Cells are switched at their gates to leave the full headroom to the current sources, and
* pbias goes through transmission gates because it sits too low for a PMOS pass alone.

* sign select of the bias lines
XMSA1 pbias os5 pba vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSA2 pbias os5b pba vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSA3 pba os5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSB1 pbias os5b pbb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSB2 pbias os5 pbb vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSB3 pbb os5b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSC1 nbias os5 nba vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSC2 nba os5b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSD1 nbias os5b nbb vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSD2 nbb os5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* binary-weighted cells
XMPA0 pad pa0 vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMPA0a pba os0 pa0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA0b pba os0b pa0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPA0c pa0 os0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB0 gin pb0 vdd vdd sg13_lv_pmos w=1.2u l=0.5u ng=1
XMPB0a pbb os0 pb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPB0b pbb os0b pb0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB0c pb0 os0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNA0 gin na0 vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1
XMNA0a nba os0 na0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNA0b na0 os0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB0 pad nb0 vss vss sg13_lv_nmos w=0.6u l=0.5u ng=1
XMNB0a nbb os0 nb0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB0b nb0 os0b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA1 pad pa1 vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=2
XMPA1a pba os1 pa1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA1b pba os1b pa1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPA1c pa1 os1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB1 gin pb1 vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=2
XMPB1a pbb os1 pb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPB1b pbb os1b pb1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB1c pb1 os1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNA1 gin na1 vss vss sg13_lv_nmos w=1.2u l=0.5u ng=2
XMNA1a nba os1 na1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNA1b na1 os1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB1 pad nb1 vss vss sg13_lv_nmos w=1.2u l=0.5u ng=2
XMNB1a nbb os1 nb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB1b nb1 os1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA2 pad pa2 vdd vdd sg13_lv_pmos w=4.8u l=0.5u ng=4
XMPA2a pba os2 pa2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA2b pba os2b pa2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPA2c pa2 os2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB2 gin pb2 vdd vdd sg13_lv_pmos w=4.8u l=0.5u ng=4
XMPB2a pbb os2 pb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPB2b pbb os2b pb2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB2c pb2 os2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNA2 gin na2 vss vss sg13_lv_nmos w=2.4u l=0.5u ng=4
XMNA2a nba os2 na2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNA2b na2 os2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB2 pad nb2 vss vss sg13_lv_nmos w=2.4u l=0.5u ng=4
XMNB2a nbb os2 nb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB2b nb2 os2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA3 pad pa3 vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=8
XMPA3a pba os3 pa3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA3b pba os3b pa3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPA3c pa3 os3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB3 gin pb3 vdd vdd sg13_lv_pmos w=9.6u l=0.5u ng=8
XMPB3a pbb os3 pb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPB3b pbb os3b pb3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB3c pb3 os3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNA3 gin na3 vss vss sg13_lv_nmos w=4.8u l=0.5u ng=8
XMNA3a nba os3 na3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNA3b na3 os3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB3 pad nb3 vss vss sg13_lv_nmos w=4.8u l=0.5u ng=8
XMNB3a nbb os3 nb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB3b nb3 os3b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA4 pad pa4 vdd vdd sg13_lv_pmos w=19.2u l=0.5u ng=16
XMPA4a pba os4 pa4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA4b pba os4b pa4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPA4c pa4 os4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB4 gin pb4 vdd vdd sg13_lv_pmos w=19.2u l=0.5u ng=16
XMPB4a pbb os4 pb4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPB4b pbb os4b pb4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB4c pb4 os4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNA4 gin na4 vss vss sg13_lv_nmos w=9.6u l=0.5u ng=16
XMNA4a nba os4 na4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNA4b na4 os4b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB4 pad nb4 vss vss sg13_lv_nmos w=9.6u l=0.5u ng=16
XMNB4a nbb os4 nb4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB4b nb4 os4b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* first stage on vddr, copied by the replica in rx_vddr
XM1N n1 gin vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ short channel, highest VT for VLT0 headroom
XM1P n1 gin n1p vddr sg13_lv_pmos w=20u l=0.2u ng=4  $ 65:1 over the NMOS puts VLT0 near 0.65 V at fs_cold
XM1L n1p vss vddr vddr sg13_lv_pmos w=1.6u l=0.13u ng=1  $ caps the pull-up near the NMOS drive to even out the n1 edges

* second stage and buffer
XM2N s2 n1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ trip point near mid-swing of n1, which only reaches vddr
XM2P s2 n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM3N s3 s2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM3P s3 s2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* phase splitter
XM4N x4 vdd s3 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ always-on gate stands in for one inverter delay
XM4P x4 vss s3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM5N rxp x4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ two sampler inputs and 20 fF of wire
XM5P rxp x4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM6N x6 s3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM6P x6 s3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM7N rxn x6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM7P rxn x6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM8N rxn rxp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM8P rxn rxp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM9N rxp rxn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM9P rxp rxn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

.ends rx_afe
