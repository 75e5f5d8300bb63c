* rx_vddr: replica-biased VDDR regulator and offset DAC bias for one byte
.subckt rx_vddr vref vcal ibias vddr nbias pbias en vdd vss

* enable logic
XMEN1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEP1 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* loop bias from ibias, which the bench sources into the pin
XMB0 ibias ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* DAC bias: vref across an rsil copy of 25 R_os sets 60 uA, so the pad step stays
* near vref/250 whatever rsil does over the corners
XMV0 vtail ibias vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XMV1 vmir vref_r vtail vss sg13_lv_nmos w=4u l=1u ng=2
XMV2 pref vref vtail vss sg13_lv_nmos w=4u l=1u ng=2
XMV3 vmir vmir vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMV4 pref vmir vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMVR vref_r pref vdd vdd sg13_lv_pmos w=12u l=0.5u ng=10  $ ten 6 uA cells
* XRREF is 25 strips of the R_os unit as drawn (9,873 ohm at tt). Every strip has its own heads,
* so one 700 um strip would be 9,441 ohm and would raise the DAC step by 4.6 %.
XRREF1 vref_r rref1 vss rsil w=0.5u l=28u
XRREF2 rref1 rref2 vss rsil w=0.5u l=28u
XRREF3 rref2 rref3 vss rsil w=0.5u l=28u
XRREF4 rref3 rref4 vss rsil w=0.5u l=28u
XRREF5 rref4 rref5 vss rsil w=0.5u l=28u
XRREF6 rref5 rref6 vss rsil w=0.5u l=28u
XRREF7 rref6 rref7 vss rsil w=0.5u l=28u
XRREF8 rref7 rref8 vss rsil w=0.5u l=28u
XRREF9 rref8 rref9 vss rsil w=0.5u l=28u
XRREF10 rref9 rref10 vss rsil w=0.5u l=28u
XRREF11 rref10 rref11 vss rsil w=0.5u l=28u
XRREF12 rref11 rref12 vss rsil w=0.5u l=28u
XRREF13 rref12 rref13 vss rsil w=0.5u l=28u
XRREF14 rref13 rref14 vss rsil w=0.5u l=28u
XRREF15 rref14 rref15 vss rsil w=0.5u l=28u
XRREF16 rref15 rref16 vss rsil w=0.5u l=28u
XRREF17 rref16 rref17 vss rsil w=0.5u l=28u
XRREF18 rref17 rref18 vss rsil w=0.5u l=28u
XRREF19 rref18 rref19 vss rsil w=0.5u l=28u
XRREF20 rref19 rref20 vss rsil w=0.5u l=28u
XRREF21 rref20 rref21 vss rsil w=0.5u l=28u
XRREF22 rref21 rref22 vss rsil w=0.5u l=28u
XRREF23 rref22 rref23 vss rsil w=0.5u l=28u
XRREF24 rref23 rref24 vss rsil w=0.5u l=28u
XRREF25 rref24 vss vss rsil w=0.5u l=28u
XCB pref vdd cap_cmim w=10u l=10u

* nbias holds its reference sink at vref, near where the DAC array cells sit
XMN0 nref pref vdd vdd sg13_lv_pmos w=2.4u l=0.5u ng=2
XMN1 nref nbias vss vss sg13_lv_nmos w=2.4u l=1u ng=2  $ two DAC unit cells at 12 uA
XMW0 ntail ibias vss vss sg13_lv_nmos w=1u l=0.5u ng=1
XMW1 nmir nref ntail vss sg13_lv_nmos w=4u l=1u ng=2
XMW2 nbias vref ntail vss sg13_lv_nmos w=4u l=1u ng=2
XMW3 nmir nmir vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMW4 nbias nmir vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XCN nbias vss cap_cmim w=10u l=10u

* first-stage pull-up bias: a copy of the first-stage NMOS at full drive into a PMOS diode on
* VDDR, so the pull-up current of every first stage tracks its pull-down over the corners
XMLN pbias vdd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMLD pbias pbias vddr vddr sg13_lv_pmos w=2.8u l=0.13u ng=1  $ the first-stage limiter (2u) runs at 0.7 of this
XCPB pbias vddr cap_cmim w=20u l=20u

* replica of the rx_afe first stage, input shorted to output
XMRN vlt vlt vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRP vltp vlt vddr vddr sg13_lv_pmos w=22.5u l=0.2u ng=9  $ nine of the receiver's 2.5 um fingers against its eight, since the receiver decides with n1 near VDDR/2 rather than at vlt
XMRL vlt pbias vltp vddr sg13_lv_pmos w=2u l=0.13u ng=1

* error amplifier, NMOS pair
XMTS tailg enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTG ibias en tailg vss sg13_lv_nmos w=1u l=0.13u ng=1
XMT tail tailg vss vss sg13_lv_nmos w=20u l=0.5u ng=20  $ 200 uA tail sets the pair gm, for the byte's load step with the second stages on VDDR
XMA1 mir vlt tail vss sg13_lv_nmos w=20u l=2u ng=4
XMA2 pg vref tail vss sg13_lv_nmos w=20u l=2u ng=4
XMA3 mir mir vdd vdd sg13_lv_pmos w=16u l=0.32u ng=4  $ twice the pass device's length for gain, still close enough for mir to track pg
XMA4 pg mir vdd vdd sg13_lv_pmos w=16u l=0.32u ng=4

* lead-lag load on the pass gate. XRZ is 54 strips of 28 um as drawn (about 21 kohm at tt), for the
* mid-band gain that holds the toggling byte's dip, and the decap keeps the crossover below the
* pole that XRZ makes with the pass gate.
XRZ1 pg rz1 vss rsil w=0.5u l=28u
XRZ2 rz1 rz2 vss rsil w=0.5u l=28u
XRZ3 rz2 rz3 vss rsil w=0.5u l=28u
XRZ4 rz3 rz4 vss rsil w=0.5u l=28u
XRZ5 rz4 rz5 vss rsil w=0.5u l=28u
XRZ6 rz5 rz6 vss rsil w=0.5u l=28u
XRZ7 rz6 rz7 vss rsil w=0.5u l=28u
XRZ8 rz7 rz8 vss rsil w=0.5u l=28u
XRZ9 rz8 rz9 vss rsil w=0.5u l=28u
XRZ10 rz9 rz10 vss rsil w=0.5u l=28u
XRZ11 rz10 rz11 vss rsil w=0.5u l=28u
XRZ12 rz11 rz12 vss rsil w=0.5u l=28u
XRZ13 rz12 rz13 vss rsil w=0.5u l=28u
XRZ14 rz13 rz14 vss rsil w=0.5u l=28u
XRZ15 rz14 rz15 vss rsil w=0.5u l=28u
XRZ16 rz15 rz16 vss rsil w=0.5u l=28u
XRZ17 rz16 rz17 vss rsil w=0.5u l=28u
XRZ18 rz17 rz18 vss rsil w=0.5u l=28u
XRZ19 rz18 rz19 vss rsil w=0.5u l=28u
XRZ20 rz19 rz20 vss rsil w=0.5u l=28u
XRZ21 rz20 rz21 vss rsil w=0.5u l=28u
XRZ22 rz21 rz22 vss rsil w=0.5u l=28u
XRZ23 rz22 rz23 vss rsil w=0.5u l=28u
XRZ24 rz23 rz24 vss rsil w=0.5u l=28u
XRZ25 rz24 rz25 vss rsil w=0.5u l=28u
XRZ26 rz25 rz26 vss rsil w=0.5u l=28u
XRZ27 rz26 rz27 vss rsil w=0.5u l=28u
XRZ28 rz27 rz28 vss rsil w=0.5u l=28u
XRZ29 rz28 rz29 vss rsil w=0.5u l=28u
XRZ30 rz29 rz30 vss rsil w=0.5u l=28u
XRZ31 rz30 rz31 vss rsil w=0.5u l=28u
XRZ32 rz31 rz32 vss rsil w=0.5u l=28u
XRZ33 rz32 rz33 vss rsil w=0.5u l=28u
XRZ34 rz33 rz34 vss rsil w=0.5u l=28u
XRZ35 rz34 rz35 vss rsil w=0.5u l=28u
XRZ36 rz35 rz36 vss rsil w=0.5u l=28u
XRZ37 rz36 rz37 vss rsil w=0.5u l=28u
XRZ38 rz37 rz38 vss rsil w=0.5u l=28u
XRZ39 rz38 rz39 vss rsil w=0.5u l=28u
XRZ40 rz39 rz40 vss rsil w=0.5u l=28u
XRZ41 rz40 rz41 vss rsil w=0.5u l=28u
XRZ42 rz41 rz42 vss rsil w=0.5u l=28u
XRZ43 rz42 rz43 vss rsil w=0.5u l=28u
XRZ44 rz43 rz44 vss rsil w=0.5u l=28u
XRZ45 rz44 rz45 vss rsil w=0.5u l=28u
XRZ46 rz45 rz46 vss rsil w=0.5u l=28u
XRZ47 rz46 rz47 vss rsil w=0.5u l=28u
XRZ48 rz47 rz48 vss rsil w=0.5u l=28u
XRZ49 rz48 rz49 vss rsil w=0.5u l=28u
XRZ50 rz49 rz50 vss rsil w=0.5u l=28u
XRZ51 rz50 rz51 vss rsil w=0.5u l=28u
XRZ52 rz51 rz52 vss rsil w=0.5u l=28u
XRZ53 rz52 rz53 vss rsil w=0.5u l=28u
XRZ54 rz53 pgz vss rsil w=0.5u l=28u
XCZ pgz vdd cap_cmim w=40u l=40u

* loop off when en is low
XMOFF pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* pass device
XMPASS vddr pg vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12  $ 30 mV dropout at about 600 uA, above the byte's 470 uA

* minimum load keeps pass gm and the crossover up while the byte is idle
XMBL vddr bleedg vss vss sg13_lv_nmos w=15u l=0.5u ng=5  $ 150 uA beside the 150 uA of the pull-up bias, so the pass device meets the byte's step with its gm up
XMBLG ibias en bleedg vss sg13_lv_nmos w=1u l=0.13u ng=1
XMBLS bleedg enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* calibration buffer: vcal follows vref and carries the DAC residue of the receivers in
* calibration, so that vref feeds gates only. A Miller cap across the output stage keeps the
* crossover below the pole of the output stage on the vcal decoupling.
XMCT ctail tailg vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  $ 5 uA, half of XMB0, a small pair gm for a small Miller cap
XMC1 cmir vcal ctail vss sg13_lv_nmos w=20u l=2u ng=4  $ the VDDR amplifier's pair, for matching
XMC2 cg vref ctail vss sg13_lv_nmos w=20u l=2u ng=4
XMC3 cmir cmir vdd vdd sg13_lv_pmos w=3u l=1.5u ng=1  $ low gm against the pair for matching, and cmir near the gate of XMCO
XMC4 cg cmir vdd vdd sg13_lv_pmos w=3u l=1.5u ng=1
XMCO vcal cg vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20  $ wide for a low gate voltage at 200 uA, so the pair keeps its headroom at 1.14 V
XMCS vcal tailg vss vss sg13_lv_nmos w=20u l=0.5u ng=20  $ 200 uA, twice the worst residue of eight receivers at full code
XCC cg vcal cap_cmim w=20u l=20u  $ about 0.6 pF, for 57 degrees or more of phase margin over the corners
XMCOFF cg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* vcal decoupling against the kick of the pads through their off calibration switches; vref
* feeds gates only and keeps a smaller cap against the kick of the error amplifiers' inputs
XCVC vcal vss cap_cmim w=70u l=48u
XCVR1 vref vss cap_cmim w=70u l=25u

* decoupling, 160 pF of MIM, seven caps over the devices and fifteen beside them
XCD1 vddr vss cap_cmim w=70u l=70u
XCD2 vddr vss cap_cmim w=70u l=70u
XCD3 vddr vss cap_cmim w=70u l=70u
XCD4 vddr vss cap_cmim w=70u l=70u
XCD5 vddr vss cap_cmim w=70u l=70u
XCD6 vddr vss cap_cmim w=70u l=70u
XCD7 vddr vss cap_cmim w=70u l=70u
XCD8 vddr vss cap_cmim w=70u l=70u
XCD9 vddr vss cap_cmim w=70u l=70u
XCD10 vddr vss cap_cmim w=70u l=70u
XCD11 vddr vss cap_cmim w=70u l=70u
XCD12 vddr vss cap_cmim w=70u l=70u
XCD13 vddr vss cap_cmim w=70u l=70u
XCD14 vddr vss cap_cmim w=70u l=70u
XCD15 vddr vss cap_cmim w=70u l=70u
XCD16 vddr vss cap_cmim w=70u l=70u
XCD17 vddr vss cap_cmim w=70u l=70u
XCD18 vddr vss cap_cmim w=70u l=70u
XCD19 vddr vss cap_cmim w=70u l=70u
XCD20 vddr vss cap_cmim w=70u l=70u
XCD21 vddr vss cap_cmim w=70u l=70u
XCD22 vddr vss cap_cmim w=70u l=70u

.ends rx_vddr
