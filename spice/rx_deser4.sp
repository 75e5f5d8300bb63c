* 1:4 deserialiser, four-stage shift register and parallel register
.subckt rx_deser4 d clk clk4 q3 q2 q1 q0 vdd vss

* shift clock buffers
* The shift clock is delayed by four extra stages to give the odd bit, which leaves its latch
* late in the clke period, setup margin. Hold margin is half a period, since the latches only
* open again after clko rises.
XCMP1 shift_delay1 clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XCMN1 shift_delay1 clk vss vss sg13_lv_nmos w=0.6u l=0.13u
XCMP1B shift_delay1b shift_delay1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XCMN1B shift_delay1b shift_delay1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XCMP1C shift_delay1c shift_delay1b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XCMN1C shift_delay1c shift_delay1b vss vss sg13_lv_nmos w=0.6u l=0.13u
XCMP2 shift_delay2 shift_delay1c vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XCMN2 shift_delay2 shift_delay1c vss vss sg13_lv_nmos w=0.8u l=0.13u
XCMP3 shift_clk_b shift_delay2 vdd vdd sg13_lv_pmos w=3u l=0.13u  $ sixteen clocked gates of four flops
XCMN3 shift_clk_b shift_delay2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XCMP4 shift_clk shift_clk_b vdd vdd sg13_lv_pmos w=3u l=0.13u
XCMN4 shift_clk shift_clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u

* load clock buffers
XCMP5 load_delay1 clk4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XCMN5 load_delay1 clk4 vss vss sg13_lv_nmos w=0.6u l=0.13u
XCMP6 load_delay2 load_delay1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
XCMN6 load_delay2 load_delay1 vss vss sg13_lv_nmos w=0.8u l=0.13u
XCMP7 load_clk_b load_delay2 vdd vdd sg13_lv_pmos w=3u l=0.13u  $ sixteen clocked gates of four flops
XCMN7 load_clk_b load_delay2 vss vss sg13_lv_nmos w=1.5u l=0.13u
XCMP8 load_clk load_clk_b vdd vdd sg13_lv_pmos w=3u l=0.13u
XCMN8 load_clk load_clk_b vss vss sg13_lv_nmos w=1.5u l=0.13u

* The bit enters at shift1 and leaves at shift4, so q3 is the newest bit of the
* four and q0 the oldest.

* shift stage 1
XS1MP1A shift1_stack1p d vdd vdd sg13_lv_pmos w=1u l=0.13u
XS1MP1B shift1_master shift_clk shift1_stack1p vdd sg13_lv_pmos w=1u l=0.13u
XS1MN1B shift1_master shift_clk_b shift1_stack1n vss sg13_lv_nmos w=0.5u l=0.13u
XS1MN1A shift1_stack1n d vss vss sg13_lv_nmos w=0.5u l=0.13u
XS1MP2 shift1_master_fb shift1_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XS1MN2 shift1_master_fb shift1_master vss vss sg13_lv_nmos w=0.3u l=0.13u
XS1MP3A shift1_stack3p shift1_master_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS1MP3B shift1_master shift_clk_b shift1_stack3p vdd sg13_lv_pmos w=0.3u l=0.13u
XS1MN3B shift1_master shift_clk shift1_stack3n vss sg13_lv_nmos w=0.3u l=0.13u
XS1MN3A shift1_stack3n shift1_master_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XS1MP4A shift1_stack4p shift1_master vdd vdd sg13_lv_pmos w=1u l=0.13u
XS1MP4B shift1_slave shift_clk_b shift1_stack4p vdd sg13_lv_pmos w=1u l=0.13u
XS1MN4B shift1_slave shift_clk shift1_stack4n vss sg13_lv_nmos w=0.5u l=0.13u
XS1MN4A shift1_stack4n shift1_master vss vss sg13_lv_nmos w=0.5u l=0.13u
XS1MP5 shift1_slave_fb shift1_slave vdd vdd sg13_lv_pmos w=1u l=0.13u
XS1MN5 shift1_slave_fb shift1_slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XS1MP6A shift1_stack6p shift1_slave_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS1MP6B shift1_slave shift_clk shift1_stack6p vdd sg13_lv_pmos w=0.3u l=0.13u
XS1MN6B shift1_slave shift_clk_b shift1_stack6n vss sg13_lv_nmos w=0.3u l=0.13u
XS1MN6A shift1_stack6n shift1_slave_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XS1MP7 shift1 shift1_slave_fb vdd vdd sg13_lv_pmos w=1u l=0.13u
XS1MN7 shift1 shift1_slave_fb vss vss sg13_lv_nmos w=0.5u l=0.13u

* shift stage 2
XS2MP1A shift2_stack1p shift1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XS2MP1B shift2_master shift_clk shift2_stack1p vdd sg13_lv_pmos w=1u l=0.13u
XS2MN1B shift2_master shift_clk_b shift2_stack1n vss sg13_lv_nmos w=0.5u l=0.13u
XS2MN1A shift2_stack1n shift1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XS2MP2 shift2_master_fb shift2_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XS2MN2 shift2_master_fb shift2_master vss vss sg13_lv_nmos w=0.3u l=0.13u
XS2MP3A shift2_stack3p shift2_master_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS2MP3B shift2_master shift_clk_b shift2_stack3p vdd sg13_lv_pmos w=0.3u l=0.13u
XS2MN3B shift2_master shift_clk shift2_stack3n vss sg13_lv_nmos w=0.3u l=0.13u
XS2MN3A shift2_stack3n shift2_master_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XS2MP4A shift2_stack4p shift2_master vdd vdd sg13_lv_pmos w=1u l=0.13u
XS2MP4B shift2_slave shift_clk_b shift2_stack4p vdd sg13_lv_pmos w=1u l=0.13u
XS2MN4B shift2_slave shift_clk shift2_stack4n vss sg13_lv_nmos w=0.5u l=0.13u
XS2MN4A shift2_stack4n shift2_master vss vss sg13_lv_nmos w=0.5u l=0.13u
XS2MP5 shift2_slave_fb shift2_slave vdd vdd sg13_lv_pmos w=1u l=0.13u
XS2MN5 shift2_slave_fb shift2_slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XS2MP6A shift2_stack6p shift2_slave_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS2MP6B shift2_slave shift_clk shift2_stack6p vdd sg13_lv_pmos w=0.3u l=0.13u
XS2MN6B shift2_slave shift_clk_b shift2_stack6n vss sg13_lv_nmos w=0.3u l=0.13u
XS2MN6A shift2_stack6n shift2_slave_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XS2MP7 shift2 shift2_slave_fb vdd vdd sg13_lv_pmos w=1u l=0.13u
XS2MN7 shift2 shift2_slave_fb vss vss sg13_lv_nmos w=0.5u l=0.13u

* shift stage 3
XS3MP1A shift3_stack1p shift2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XS3MP1B shift3_master shift_clk shift3_stack1p vdd sg13_lv_pmos w=1u l=0.13u
XS3MN1B shift3_master shift_clk_b shift3_stack1n vss sg13_lv_nmos w=0.5u l=0.13u
XS3MN1A shift3_stack1n shift2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XS3MP2 shift3_master_fb shift3_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XS3MN2 shift3_master_fb shift3_master vss vss sg13_lv_nmos w=0.3u l=0.13u
XS3MP3A shift3_stack3p shift3_master_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS3MP3B shift3_master shift_clk_b shift3_stack3p vdd sg13_lv_pmos w=0.3u l=0.13u
XS3MN3B shift3_master shift_clk shift3_stack3n vss sg13_lv_nmos w=0.3u l=0.13u
XS3MN3A shift3_stack3n shift3_master_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XS3MP4A shift3_stack4p shift3_master vdd vdd sg13_lv_pmos w=1u l=0.13u
XS3MP4B shift3_slave shift_clk_b shift3_stack4p vdd sg13_lv_pmos w=1u l=0.13u
XS3MN4B shift3_slave shift_clk shift3_stack4n vss sg13_lv_nmos w=0.5u l=0.13u
XS3MN4A shift3_stack4n shift3_master vss vss sg13_lv_nmos w=0.5u l=0.13u
XS3MP5 shift3_slave_fb shift3_slave vdd vdd sg13_lv_pmos w=1u l=0.13u
XS3MN5 shift3_slave_fb shift3_slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XS3MP6A shift3_stack6p shift3_slave_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS3MP6B shift3_slave shift_clk shift3_stack6p vdd sg13_lv_pmos w=0.3u l=0.13u
XS3MN6B shift3_slave shift_clk_b shift3_stack6n vss sg13_lv_nmos w=0.3u l=0.13u
XS3MN6A shift3_stack6n shift3_slave_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XS3MP7 shift3 shift3_slave_fb vdd vdd sg13_lv_pmos w=1u l=0.13u
XS3MN7 shift3 shift3_slave_fb vss vss sg13_lv_nmos w=0.5u l=0.13u

* shift stage 4
XS4MP1A shift4_stack1p shift3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XS4MP1B shift4_master shift_clk shift4_stack1p vdd sg13_lv_pmos w=1u l=0.13u
XS4MN1B shift4_master shift_clk_b shift4_stack1n vss sg13_lv_nmos w=0.5u l=0.13u
XS4MN1A shift4_stack1n shift3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XS4MP2 shift4_master_fb shift4_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XS4MN2 shift4_master_fb shift4_master vss vss sg13_lv_nmos w=0.3u l=0.13u
XS4MP3A shift4_stack3p shift4_master_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS4MP3B shift4_master shift_clk_b shift4_stack3p vdd sg13_lv_pmos w=0.3u l=0.13u
XS4MN3B shift4_master shift_clk shift4_stack3n vss sg13_lv_nmos w=0.3u l=0.13u
XS4MN3A shift4_stack3n shift4_master_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XS4MP4A shift4_stack4p shift4_master vdd vdd sg13_lv_pmos w=1u l=0.13u
XS4MP4B shift4_slave shift_clk_b shift4_stack4p vdd sg13_lv_pmos w=1u l=0.13u
XS4MN4B shift4_slave shift_clk shift4_stack4n vss sg13_lv_nmos w=0.5u l=0.13u
XS4MN4A shift4_stack4n shift4_master vss vss sg13_lv_nmos w=0.5u l=0.13u
XS4MP5 shift4_slave_fb shift4_slave vdd vdd sg13_lv_pmos w=1u l=0.13u
XS4MN5 shift4_slave_fb shift4_slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XS4MP6A shift4_stack6p shift4_slave_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XS4MP6B shift4_slave shift_clk shift4_stack6p vdd sg13_lv_pmos w=0.3u l=0.13u
XS4MN6B shift4_slave shift_clk_b shift4_stack6n vss sg13_lv_nmos w=0.3u l=0.13u
XS4MN6A shift4_stack6n shift4_slave_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XS4MP7 shift4 shift4_slave_fb vdd vdd sg13_lv_pmos w=1u l=0.13u
XS4MN7 shift4 shift4_slave_fb vss vss sg13_lv_nmos w=0.5u l=0.13u

* parallel stage q3
XL3MP1A load3_stack1p shift1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL3MP1B load3_master load_clk load3_stack1p vdd sg13_lv_pmos w=1u l=0.13u
XL3MN1B load3_master load_clk_b load3_stack1n vss sg13_lv_nmos w=0.5u l=0.13u
XL3MN1A load3_stack1n shift1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XL3MP2 load3_master_fb load3_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XL3MN2 load3_master_fb load3_master vss vss sg13_lv_nmos w=0.3u l=0.13u
XL3MP3A load3_stack3p load3_master_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL3MP3B load3_master load_clk_b load3_stack3p vdd sg13_lv_pmos w=0.3u l=0.13u
XL3MN3B load3_master load_clk load3_stack3n vss sg13_lv_nmos w=0.3u l=0.13u
XL3MN3A load3_stack3n load3_master_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XL3MP4A load3_stack4p load3_master vdd vdd sg13_lv_pmos w=1u l=0.13u
XL3MP4B load3_slave load_clk_b load3_stack4p vdd sg13_lv_pmos w=1u l=0.13u
XL3MN4B load3_slave load_clk load3_stack4n vss sg13_lv_nmos w=0.5u l=0.13u
XL3MN4A load3_stack4n load3_master vss vss sg13_lv_nmos w=0.5u l=0.13u
XL3MP5 load3_slave_fb load3_slave vdd vdd sg13_lv_pmos w=1u l=0.13u
XL3MN5 load3_slave_fb load3_slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XL3MP6A load3_stack6p load3_slave_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL3MP6B load3_slave load_clk load3_stack6p vdd sg13_lv_pmos w=0.3u l=0.13u
XL3MN6B load3_slave load_clk_b load3_stack6n vss sg13_lv_nmos w=0.3u l=0.13u
XL3MN6A load3_stack6n load3_slave_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XL3MP7 q3 load3_slave_fb vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 25 fF of logic input and wire
XL3MN7 q3 load3_slave_fb vss vss sg13_lv_nmos w=1u l=0.13u

* parallel stage q2
XL2MP1A load2_stack1p shift2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL2MP1B load2_master load_clk load2_stack1p vdd sg13_lv_pmos w=1u l=0.13u
XL2MN1B load2_master load_clk_b load2_stack1n vss sg13_lv_nmos w=0.5u l=0.13u
XL2MN1A load2_stack1n shift2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XL2MP2 load2_master_fb load2_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XL2MN2 load2_master_fb load2_master vss vss sg13_lv_nmos w=0.3u l=0.13u
XL2MP3A load2_stack3p load2_master_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL2MP3B load2_master load_clk_b load2_stack3p vdd sg13_lv_pmos w=0.3u l=0.13u
XL2MN3B load2_master load_clk load2_stack3n vss sg13_lv_nmos w=0.3u l=0.13u
XL2MN3A load2_stack3n load2_master_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XL2MP4A load2_stack4p load2_master vdd vdd sg13_lv_pmos w=1u l=0.13u
XL2MP4B load2_slave load_clk_b load2_stack4p vdd sg13_lv_pmos w=1u l=0.13u
XL2MN4B load2_slave load_clk load2_stack4n vss sg13_lv_nmos w=0.5u l=0.13u
XL2MN4A load2_stack4n load2_master vss vss sg13_lv_nmos w=0.5u l=0.13u
XL2MP5 load2_slave_fb load2_slave vdd vdd sg13_lv_pmos w=1u l=0.13u
XL2MN5 load2_slave_fb load2_slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XL2MP6A load2_stack6p load2_slave_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL2MP6B load2_slave load_clk load2_stack6p vdd sg13_lv_pmos w=0.3u l=0.13u
XL2MN6B load2_slave load_clk_b load2_stack6n vss sg13_lv_nmos w=0.3u l=0.13u
XL2MN6A load2_stack6n load2_slave_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XL2MP7 q2 load2_slave_fb vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 25 fF of logic input and wire
XL2MN7 q2 load2_slave_fb vss vss sg13_lv_nmos w=1u l=0.13u

* parallel stage q1
XL1MP1A load1_stack1p shift3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL1MP1B load1_master load_clk load1_stack1p vdd sg13_lv_pmos w=1u l=0.13u
XL1MN1B load1_master load_clk_b load1_stack1n vss sg13_lv_nmos w=0.5u l=0.13u
XL1MN1A load1_stack1n shift3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XL1MP2 load1_master_fb load1_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XL1MN2 load1_master_fb load1_master vss vss sg13_lv_nmos w=0.3u l=0.13u
XL1MP3A load1_stack3p load1_master_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL1MP3B load1_master load_clk_b load1_stack3p vdd sg13_lv_pmos w=0.3u l=0.13u
XL1MN3B load1_master load_clk load1_stack3n vss sg13_lv_nmos w=0.3u l=0.13u
XL1MN3A load1_stack3n load1_master_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XL1MP4A load1_stack4p load1_master vdd vdd sg13_lv_pmos w=1u l=0.13u
XL1MP4B load1_slave load_clk_b load1_stack4p vdd sg13_lv_pmos w=1u l=0.13u
XL1MN4B load1_slave load_clk load1_stack4n vss sg13_lv_nmos w=0.5u l=0.13u
XL1MN4A load1_stack4n load1_master vss vss sg13_lv_nmos w=0.5u l=0.13u
XL1MP5 load1_slave_fb load1_slave vdd vdd sg13_lv_pmos w=1u l=0.13u
XL1MN5 load1_slave_fb load1_slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XL1MP6A load1_stack6p load1_slave_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL1MP6B load1_slave load_clk load1_stack6p vdd sg13_lv_pmos w=0.3u l=0.13u
XL1MN6B load1_slave load_clk_b load1_stack6n vss sg13_lv_nmos w=0.3u l=0.13u
XL1MN6A load1_stack6n load1_slave_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XL1MP7 q1 load1_slave_fb vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 25 fF of logic input and wire
XL1MN7 q1 load1_slave_fb vss vss sg13_lv_nmos w=1u l=0.13u

* parallel stage q0
XL0MP1A load0_stack1p shift4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XL0MP1B load0_master load_clk load0_stack1p vdd sg13_lv_pmos w=1u l=0.13u
XL0MN1B load0_master load_clk_b load0_stack1n vss sg13_lv_nmos w=0.5u l=0.13u
XL0MN1A load0_stack1n shift4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XL0MP2 load0_master_fb load0_master vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XL0MN2 load0_master_fb load0_master vss vss sg13_lv_nmos w=0.3u l=0.13u
XL0MP3A load0_stack3p load0_master_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL0MP3B load0_master load_clk_b load0_stack3p vdd sg13_lv_pmos w=0.3u l=0.13u
XL0MN3B load0_master load_clk load0_stack3n vss sg13_lv_nmos w=0.3u l=0.13u
XL0MN3A load0_stack3n load0_master_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XL0MP4A load0_stack4p load0_master vdd vdd sg13_lv_pmos w=1u l=0.13u
XL0MP4B load0_slave load_clk_b load0_stack4p vdd sg13_lv_pmos w=1u l=0.13u
XL0MN4B load0_slave load_clk load0_stack4n vss sg13_lv_nmos w=0.5u l=0.13u
XL0MN4A load0_stack4n load0_master vss vss sg13_lv_nmos w=0.5u l=0.13u
XL0MP5 load0_slave_fb load0_slave vdd vdd sg13_lv_pmos w=1u l=0.13u
XL0MN5 load0_slave_fb load0_slave vss vss sg13_lv_nmos w=0.5u l=0.13u
XL0MP6A load0_stack6p load0_slave_fb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XL0MP6B load0_slave load_clk load0_stack6p vdd sg13_lv_pmos w=0.3u l=0.13u
XL0MN6B load0_slave load_clk_b load0_stack6n vss sg13_lv_nmos w=0.3u l=0.13u
XL0MN6A load0_stack6n load0_slave_fb vss vss sg13_lv_nmos w=0.3u l=0.13u
XL0MP7 q0 load0_slave_fb vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 25 fF of logic input and wire
XL0MN7 q0 load0_slave_fb vss vss sg13_lv_nmos w=1u l=0.13u

.ends rx_deser4
