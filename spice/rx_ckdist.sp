* Sampler clock splitter for the byte
.subckt rx_ckdist in clke clko vdd vss

* input buffer
XPB1 a in vdd vdd sg13_lv_pmos w=2u l=0.13u  $ P/N 3.4 trims the clock duty cycle
XNB1 a in vss vss sg13_lv_nmos w=0.58u l=0.13u
XPB2 b a vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XNB2 b a vss vss sg13_lv_nmos w=2u l=0.13u

* split, the pass gate stands in for the odd path's extra inversion
XNT e1 vdd b vss sg13_lv_nmos w=1.5u l=0.13u
XPT e1 vss b vdd sg13_lv_pmos w=5.5u l=0.13u ng=2  $ wide PMOS evens the pass gate's rise and fall
XPO1 o1 b vdd vdd sg13_lv_pmos w=2.6u l=0.13u  $ strong NMOS matches the falling o1 to the rising e1
XNO1 o1 b vss vss sg13_lv_nmos w=2.2u l=0.13u

* first cross-coupled pair, holds the two paths in antiphase
XPK1E e1 o1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u  $ half the path drive
XNK1E e1 o1 vss vss sg13_lv_nmos w=0.7u l=0.13u
XPK1O o1 e1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XNK1O o1 e1 vss vss sg13_lv_nmos w=0.7u l=0.13u

* second stage
XPE2 e2 e1 vdd vdd sg13_lv_pmos w=13u l=0.13u ng=5
XNE2 e2 e1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XPO2 o2 o1 vdd vdd sg13_lv_pmos w=13u l=0.13u ng=5
XNO2 o2 o1 vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* second cross-coupled pair
XPK2E e2 o2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2  $ a third of the path drive
XNK2E e2 o2 vss vss sg13_lv_nmos w=2u l=0.13u
XPK2O o2 e2 vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2
XNK2O o2 e2 vss vss sg13_lv_nmos w=2u l=0.13u

* output drivers
XPE3 clke e2 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=20  $ byte clock load, 20-80 % under 60 ps
XNE3 clke e2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8
XPO3 clko o2 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=20
XNO3 clko o2 vss vss sg13_lv_nmos w=20u l=0.13u ng=8

.ends rx_ckdist
