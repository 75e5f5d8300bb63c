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
XRREF vref_r vss vss rsil w=0.5u l=700u  $ 25 times R_os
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

* lead-lag load on the pass gate: low resistance above a few MHz keeps the gate pole far above crossover
XRZ pg pgz vss rsil w=0.5u l=1400u
XCZ pgz vdd cap_cmim w=40u l=40u

* loop off when en is low
XMOFF pg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* pass device
XMPASS vddr pg vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12  $ 30 mV dropout at about 600 uA, above the byte's 470 uA

* minimum load keeps pass gm and the crossover up while the byte is idle
XMBL vddr bleedg vss vss sg13_lv_nmos w=5u l=0.5u ng=5  $ 50 uA, with the 150 uA of the pull-up bias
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

* decoupling, 51 pF of MIM over the receivers
XCD1 vddr vss cap_cmim w=70u l=70u
XCD2 vddr vss cap_cmim w=70u l=70u
XCD3 vddr vss cap_cmim w=70u l=70u
XCD4 vddr vss cap_cmim w=70u l=70u
XCD5 vddr vss cap_cmim w=70u l=70u
XCD6 vddr vss cap_cmim w=70u l=70u
XCD7 vddr vss cap_cmim w=70u l=70u

.ends rx_vddr
