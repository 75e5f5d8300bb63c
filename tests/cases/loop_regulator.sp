* two regulators cut down to the lines the loop bench rewrites
.subckt rx_vddr vref ibias vddr nbias pbias en vdd vss
X0 vltp vlt vddr vddr sg13_lv_pmos w=2.25e-05 l=0.2u ng=9
X4 vss tailg tail vss sg13_lv_nmos w=2e-05 l=0.5u ng=20
X14 mir vlt tail vss sg13_lv_nmos w=2e-05 l=2u ng=4
+ as=6.8e-12 ad=3.8e-12
X37 pg vref tail vss sg13_lv_nmos w=2e-05 l=2u ng=4
X121 vlt vlt vss vss sg13_lv_nmos w=3e-07 l=0.13u ng=1
.ends rx_vddr
.subckt rx_afe pad vref vss
X1 pad vlt tail vss sg13_lv_nmos w=1u l=1u ng=1
.ends rx_afe
