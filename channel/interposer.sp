* Interposer channel: three coupled 3 mm lines with pads and ESD at all six ends

.subckt interposer3 a_near v_near c_near a_far v_far c_far vdd vss
Xline a_near v_near c_near a_far v_far c_far vss interposer3_bare
Xpad_a_near a_near vdd vss interposer_pad
Xpad_v_near v_near vdd vss interposer_pad
Xpad_c_near c_near vdd vss interposer_pad
Xpad_a_far a_far vdd vss interposer_pad
Xpad_v_far v_far vdd vss interposer_pad
Xpad_c_far c_far vdd vss interposer_pad
.ends interposer3

.subckt interposer_pad pad vdd vss
* Pad metal is set so that it and the two diodes give 180 fF at 0.6 V. The diodes alone
* measure 51.85 fF there (tt, 27 C, small-signal at 0.6 V with vdd at 1.2 V).
.param c_metal=128.15f
XDvdd vdd pad vss diodevdd_2kv
XDvss vdd pad vss diodevss_2kv
Cmetal pad vss {c_metal}
.ends interposer_pad

.subckt interposer3_bare a_near v_near c_near a_far v_far c_far vss
* The section count here must match the sections parameter of interposer3_section.
Xs1 a_near v_near c_near a1 v1 c1 vss interposer3_section
Xs2 a1 v1 c1 a2 v2 c2 vss interposer3_section
Xs3 a2 v2 c2 a3 v3 c3 vss interposer3_section
Xs4 a3 v3 c3 a4 v4 c4 vss interposer3_section
Xs5 a4 v4 c4 a5 v5 c5 vss interposer3_section
Xs6 a5 v5 c5 a6 v6 c6 vss interposer3_section
Xs7 a6 v6 c6 a7 v7 c7 vss interposer3_section
Xs8 a7 v7 c7 a8 v8 c8 vss interposer3_section
Xs9 a8 v8 c8 a9 v9 c9 vss interposer3_section
Xs10 a9 v9 c9 a10 v10 c10 vss interposer3_section
Xs11 a10 v10 c10 a11 v11 c11 vss interposer3_section
Xs12 a11 v11 c11 a12 v12 c12 vss interposer3_section
Xs13 a12 v12 c12 a13 v13 c13 vss interposer3_section
Xs14 a13 v13 c13 a14 v14 c14 vss interposer3_section
Xs15 a14 v14 c14 a15 v15 c15 vss interposer3_section
Xs16 a15 v15 c15 a16 v16 c16 vss interposer3_section
Xs17 a16 v16 c16 a17 v17 c17 vss interposer3_section
Xs18 a17 v17 c17 a18 v18 c18 vss interposer3_section
Xs19 a18 v18 c18 a19 v19 c19 vss interposer3_section
Xs20 a19 v19 c19 a20 v20 c20 vss interposer3_section
Xs21 a20 v20 c20 a21 v21 c21 vss interposer3_section
Xs22 a21 v21 c21 a22 v22 c22 vss interposer3_section
Xs23 a22 v22 c22 a23 v23 c23 vss interposer3_section
Xs24 a23 v23 c23 a24 v24 c24 vss interposer3_section
Xs25 a24 v24 c24 a25 v25 c25 vss interposer3_section
Xs26 a25 v25 c25 a26 v26 c26 vss interposer3_section
Xs27 a26 v26 c26 a27 v27 c27 vss interposer3_section
Xs28 a27 v27 c27 a28 v28 c28 vss interposer3_section
Xs29 a28 v28 c28 a29 v29 c29 vss interposer3_section
Xs30 a29 v29 c29 a_far v_far c_far vss interposer3_section
.ends interposer3_bare

.subckt interposer3_section a_in v_in c_in a_out v_out c_out vss
* per millimetre, low-frequency values
.param r_mm=6 l_mm=0.45n cg_mm=0.12p cm_mm=0.03p
.param length_mm=3 sections=30 dl={length_mm/sections} pi=3.14159265

* skin effect
* The branch Rb-Lb shunts Rac at low frequency, so R is r_mm at DC and rises to skin_ratio
* times r_mm well above f_skin, the geometric centre of the rise. skin_ratio is tuned so that
* line v with its neighbours at 50 ohm shows |S21| = -1.995 dB at 1 GHz in 50 ohm.
.param skin_ratio=2.4 f_skin=1g
.param rac_mm={skin_ratio*r_mm} rb_mm={rac_mm*r_mm/(rac_mm-r_mm)} lb_mm={rb_mm*sqrt(skin_ratio)/(2*pi*f_skin)}

* dielectric loss
* A fraction diel_frac of the ground capacitance sits behind Rd, so the loss peaks near f_diel.
* It adds 0.01 dB of loss at 1 GHz and 0.12 dB at 5 GHz.
.param diel_frac=0.1 f_diel=10g
.param cd_mm={diel_frac*cg_mm} c0_mm={cg_mm-cd_mm} rd={1/(2*pi*f_diel*cd_mm*dl)}

* line a
Rac_a a_in a_s {rac_mm*dl}
Rb_a a_in a_b {rb_mm*dl}
Lb_a a_b a_s {lb_mm*dl}
L_a a_s a_out {l_mm*dl}
C0_a a_out vss {c0_mm*dl}
Rd_a a_out a_d {rd}
Cd_a a_d vss {cd_mm*dl}

* line v
Rac_v v_in v_s {rac_mm*dl}
Rb_v v_in v_b {rb_mm*dl}
Lb_v v_b v_s {lb_mm*dl}
L_v v_s v_out {l_mm*dl}
C0_v v_out vss {c0_mm*dl}
Rd_v v_out v_d {rd}
Cd_v v_d vss {cd_mm*dl}

* line c
Rac_c c_in c_s {rac_mm*dl}
Rb_c c_in c_b {rb_mm*dl}
Lb_c c_b c_s {lb_mm*dl}
L_c c_s c_out {l_mm*dl}
C0_c c_out vss {c0_mm*dl}
Rd_c c_out c_d {rd}
Cd_c c_d vss {cd_mm*dl}

* coupling, outer lines to v only
* The lines couple through capacitance alone, since no mutual inductance is modelled.
Cm_av a_out v_out {cm_mm*dl}
Cm_cv c_out v_out {cm_mm*dl}
.ends interposer3_section
