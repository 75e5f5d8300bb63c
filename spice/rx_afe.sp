* rx_afe: replica-biased inverter receiver with offset DAC
.subckt rx_afe pad vcal cal os5 os4 os3 os2 os1 os0 nbias pbias vddr rxp rxn vdd vss

* calibration switch gate drivers, held firmly so that an off switch does not couple its pad into vcal
XMCBN calb cal vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMCBP calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMCGN calg calb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMCGP calg calb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* calibration switch, pad tied to vcal while cal is high
XMCN pad calg vcal vss sg13_lv_nmos w=12u l=0.13u ng=6  $ 0.4 kohm at tt, 0.9 kohm at fs_cold; the DAC residue across it goes into the trim
XMCP pad calb vcal vdd sg13_lv_pmos w=24u l=0.13u ng=12

* offset resistor
XROS pad gin vss rsil w=0.5u l=28u  $ about 400 ohm, so a 6 uA step moves the threshold 2.5 mV

* offset DAC: a binary NMOS array sets the code current and a local PMOS mirror sources it into
* one end of R_os, while a second array under the same code sinks it at the other end. Both arrays
* sit side by side in the receiver, so their mismatch stays local and small. os5 high sources
* into pad and sinks from gin, so the threshold moves up.
XMSGN os5b os5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSGP os5b os5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* source array and mirror, 6 uA a unit cell (1.2u/1u, large for matching) from the byte's nbias
XMA0 a0 nbias vss vss sg13_lv_nmos w=1.2u l=1u ng=1
XMA1 a1 nbias vss vss sg13_lv_nmos w=2.4u l=1u ng=2
XMA2 a2 nbias vss vss sg13_lv_nmos w=4.8u l=1u ng=4
XMA3 a3 nbias vss vss sg13_lv_nmos w=9.6u l=1u ng=8
XMA4 a4 nbias vss vss sg13_lv_nmos w=19.2u l=1u ng=16
XMKA0 pd os0 a0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMKA1 pd os1 a1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMKA2 pd os2 a2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMKA3 pd os3 a3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMKA4 pd os4 a4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMPD pd pd vdd vdd sg13_lv_pmos w=40u l=0.6u ng=20  $ long, so the output at the pad's level copies the diode within 1 % at fs_cold
XMPS sp pd vdd vdd sg13_lv_pmos w=40u l=0.6u ng=20

* sink array
XMB0 b0 nbias vss vss sg13_lv_nmos w=1.2u l=1u ng=1
XMB1 b1 nbias vss vss sg13_lv_nmos w=2.4u l=1u ng=2
XMB2 b2 nbias vss vss sg13_lv_nmos w=4.8u l=1u ng=4
XMB3 b3 nbias vss vss sg13_lv_nmos w=9.6u l=1u ng=8
XMB4 b4 nbias vss vss sg13_lv_nmos w=19.2u l=1u ng=16
XMKB0 sn os0 b0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMKB1 sn os1 b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMKB2 sn os2 b2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMKB3 sn os3 b3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XMKB4 sn os4 b4 vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* sign steering
XMSP pad os5b sp vdd sg13_lv_pmos w=8u l=0.13u ng=4  $ wide, so the mirror keeps its headroom at full scale
XMSG gin os5 sp vdd sg13_lv_pmos w=8u l=0.13u ng=4
XMTG gin os5 sn vss sg13_lv_nmos w=2u l=0.13u ng=1
XMTP pad os5b sn vss sg13_lv_nmos w=2u l=0.13u ng=1

* first stage on vddr, copied by the replica in rx_vddr
XM1N n1 gin vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ short channel, highest VT for VLT0 headroom
XM1P n1p gin vddr vddr sg13_lv_pmos w=20u l=0.2u ng=8  $ 65:1 over the NMOS puts VLT0 near 0.64 V at fs_cold; 2.5 um fingers, as in the replica
XM1L n1 pbias n1p vddr sg13_lv_pmos w=2u l=0.13u ng=1  $ mirrors 0.7 of the NMOS full-drive current from rx_vddr and keeps the big drain off n1

* second and third stages on vddr, so their trip points follow the swing of n1
XM2N s2 n1 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
XM2P s2 n1 vddr vddr sg13_lv_pmos w=1.8u l=0.13u ng=1
XM3N s3 s2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XM3P s3 s2 vddr vddr sg13_lv_pmos w=2u l=0.13u ng=1

* phase splitter: x4 and x6 swing to vddr in opposite senses, so the high trip points of the
* two small inverters on vdd after them shift c4 and c6 the opposite way and leave the
* crossing of rxp and rxn in place. Only small gates hang on vddr, to keep its switching load low.
XM4N x4 vdd s3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  $ pass gate stands in for the x6 inverter delay
XM4P x4 vss s3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM6N x6 s3 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1  $ sets the duty cycle at tt
XM6P x6 s3 vddr vddr sg13_lv_pmos w=0.7u l=0.13u ng=1
XM5N c4 x4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM5P c4 x4 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XM7N c6 x6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM7P c6 x6 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* output inverters and keeper
XM10N rxn c4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ two sampler inputs and 20 fF of wire
XM10P rxn c4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM11N rxp c6 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM11P rxp c6 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM8N rxn rxp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM8P rxn rxp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM9N rxp rxn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM9P rxp rxn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

.ends rx_afe
