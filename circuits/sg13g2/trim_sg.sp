* ------------------------------------------------------------------------------
* trim_sg.sp
* Input coupling, ladder and seven-bit threshold DAC
* ------------------------------------------------------------------------------

.subckt trim_sg data ref code0 code1 code2 code3 code4 code5 code6 inp inn vcc vdd vss

* input coupling
* About 600 fF against some 20 fF at each base keeps the coupling near 0.97,
* where the corners move it by 2 % at most.
* Top plates face the bases, so the bottom plate's substrate load stays on the
* driven side.
XCp   inp  data cap_cmim w=20u l=20u
XCn   inn  ref  cap_cmim w=20u l=20u

* bias resistors
* The DAC's long legs carry their own substrate capacitance, so a resistor
* keeps it off the base.
XRbp  tdat inp  vss rhigh w=1u l=13.42u
XRbn  tref inn  vss rhigh w=1u l=13.42u

* ladder, hi at vcc
* The DAC spans two equal units, 13.4 % of vcc, and the mid tap sits one unit
* below vcc, about half the latch's load drop. At 0.4 mA the lo tap's 0.7 kOhm
* is 1.4 % of the DAC's output resistance.
XRu1  vcc  mid  vss rppd w=2u l=2.93u
XRu2  mid  lo   vss rppd w=2u l=2.93u
XRlb  lo   vss  vss rppd w=2u l=41.2u

* reference side, the DAC's output resistance at the mid tap
XRref mid  tref vss rhigh w=1u l=33.85u

* code level shifters
* Each bit is inverted at vdd, and two ratioed stages at vcc pull h and hb
* down from the vdd-level bit and its complement. A cross-coupled shifter
* left a second operating point, which the kit's models failed to find at code
* 63 of one mismatch sample. The long pull-ups draw some 4 uA while their node
* is low.
XIp0  cb0  code0 vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
XIn0  cb0  code0 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XLn0  hb0  code0 vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLm0  h0   cb0   vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLp0  hb0  vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XLq0  h0   vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XIp1  cb1  code1 vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
XIn1  cb1  code1 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XLn1  hb1  code1 vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLm1  h1   cb1   vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLp1  hb1  vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XLq1  h1   vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XIp2  cb2  code2 vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
XIn2  cb2  code2 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XLn2  hb2  code2 vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLm2  h2   cb2   vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLp2  hb2  vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XLq2  h2   vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XIp3  cb3  code3 vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
XIn3  cb3  code3 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XLn3  hb3  code3 vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLm3  h3   cb3   vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLp3  hb3  vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XLq3  h3   vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XIp4  cb4  code4 vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
XIn4  cb4  code4 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XLn4  hb4  code4 vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLm4  h4   cb4   vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLp4  hb4  vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XLq4  h4   vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XIp5  cb5  code5 vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
XIn5  cb5  code5 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XLn5  hb5  code5 vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLm5  h5   cb5   vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLp5  hb5  vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XLq5  h5   vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XIp6  cb6  code6 vdd  vdd  sg13_lv_pmos w=0.6u l=0.13u
XIn6  cb6  code6 vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XLn6  hb6  code6 vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLm6  h6   cb6   vss  vss  sg13_hv_nmos w=1u   l=0.45u
XLp6  hb6  vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u
XLq6  h6   vss   vcc  vcc  sg13_hv_pmos w=0.3u l=4u

* leg switches
* A set bit pulls its leg to lo, so the output falls as the code rises and the
* threshold rises. Widths follow the leg weight down to 1 um, which keeps every
* switch near 0.5 % of its leg, so the unequal gate drive at vcc and at lo
* moves no step by more than a tenth.
XSh0  d0   h0    vcc  vcc  sg13_hv_pmos w=1u  l=0.45u
XSl0  d0   hb0   lo   vcc  sg13_hv_pmos w=1u  l=0.45u
XSh1  d1   h1    vcc  vcc  sg13_hv_pmos w=1u  l=0.45u
XSl1  d1   hb1   lo   vcc  sg13_hv_pmos w=1u  l=0.45u
XSh2  d2   h2    vcc  vcc  sg13_hv_pmos w=1u  l=0.45u
XSl2  d2   hb2   lo   vcc  sg13_hv_pmos w=1u  l=0.45u
XSh3  d3   h3    vcc  vcc  sg13_hv_pmos w=2u  l=0.45u
XSl3  d3   hb3   lo   vcc  sg13_hv_pmos w=2u  l=0.45u
XSh4  d4   h4    vcc  vcc  sg13_hv_pmos w=4u  l=0.45u
XSl4  d4   hb4   lo   vcc  sg13_hv_pmos w=4u  l=0.45u
XSh5  d5   h5    vcc  vcc  sg13_hv_pmos w=8u  l=0.45u
XSl5  d5   hb5   lo   vcc  sg13_hv_pmos w=8u  l=0.45u
XSh6  d6   h6    vcc  vcc  sg13_hv_pmos w=16u  l=0.45u
XSl6  d6   hb6   lo   vcc  sg13_hv_pmos w=16u  l=0.45u
XSt   dt   vss   vcc  vcc  sg13_hv_pmos w=1u  l=0.45u

* binary legs and an LSB termination at hi
* A 6.4 MOhm LSB puts the output at 50 kOhm.
XRl0  d0   tdat vss rhigh w=1u l=4329.2u
XRl1  d1   tdat vss rhigh w=1u l=2164.5u
XRl2  d2   tdat vss rhigh w=1u l=1082.2u
XRl3  d3   tdat vss rhigh w=1u l=541.05u
XRl4  d4   tdat vss rhigh w=1u l=270.47u
XRl5  d5   tdat vss rhigh w=1u l=135.18u
XRl6  d6   tdat vss rhigh w=1u l=67.54u
XRlt  dt   tdat vss rhigh w=1u l=4329.2u

.ends trim_sg
