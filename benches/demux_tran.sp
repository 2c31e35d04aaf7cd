demux_tran 1:4 demux and clocking with a PRBS7 pattern at the slice timing
* ------------------------------------------------------------------------------
* demux_tran.sp
* Demux words and clk_2g to data delay
* ------------------------------------------------------------------------------

.include circuits/assembly/clocking.sp
.include circuits/assembly/demux.sp

.param mismatch=1

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* separate supplies for the clocking and the demux
Vdd       vdd       0 {vdd}
Vdd_demux vdd_demux 0 {vdd}

* complementary 8 GHz clocks, ck_in rising at 107.5 ps + k 125 ps
Vck  ck_src  0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
Vckb ckb_src 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
Rck  ck_src  ck_in  100
Rckb ckb_src ckb_in 100

* divider reset request, held as the logic holds it
Vrst rst_src 0 pwl(0 0 1.0n 0 1.015n {vdd} 3.0n {vdd} 3.015n 0)
Rrst rst_src div_rst 100

* The even stream changes 45 ps after its ck edge at the slicers and holds until
* 130 ps, then shows the inverse bit until the next change, which stands for the
* D latch reopening. The odd stream is the same 62.5 ps later. ck_delay is the
* ck_in to ck delay of the slicer clock buffer at tt. The bits are PRBS7
* (x^7 + x^6 + 1, all-ones seed) at 16 Gb/s, with the even bits on e. The four
* sources are written by rxlane/demux_stimulus.py.
.param ck_delay=13.5p
Ve  e_src  0 pwl(
+ 0.0p {vdd} 230.0p {vdd} 245.0p 0 270.0p 0 285.0p {vdd} 355.0p {vdd} 370.0p 0
+ 395.0p 0 410.0p {vdd} 480.0p {vdd} 495.0p 0 520.0p 0 535.0p {vdd}
+ 605.0p {vdd} 620.0p 0 730.0p 0 745.0p {vdd} 770.0p {vdd} 785.0p 0 855.0p 0
+ 870.0p {vdd} 895.0p {vdd} 910.0p 0 980.0p 0 995.0p {vdd} 1020.0p {vdd}
+ 1035.0p 0 1105.0p 0 1120.0p {vdd} 1145.0p {vdd} 1160.0p 0 1230.0p 0
+ 1245.0p {vdd} 1270.0p {vdd} 1285.0p 0 1355.0p 0 1370.0p {vdd} 1480.0p {vdd}
+ 1495.0p 0 1605.0p 0 1620.0p {vdd} 1645.0p {vdd} 1660.0p 0 1730.0p 0
+ 1745.0p {vdd} 1770.0p {vdd} 1785.0p 0 1855.0p 0 1870.0p {vdd} 1895.0p {vdd}
+ 1910.0p 0 1980.0p 0 1995.0p {vdd} 2020.0p {vdd} 2035.0p 0 2105.0p 0
+ 2120.0p {vdd} 2230.0p {vdd} 2245.0p 0 2270.0p 0 2285.0p {vdd} 2355.0p {vdd}
+ 2370.0p 0 2480.0p 0 2495.0p {vdd} 2520.0p {vdd} 2535.0p 0 2605.0p 0
+ 2620.0p {vdd} 2645.0p {vdd} 2660.0p 0 2730.0p 0 2745.0p {vdd} 2770.0p {vdd}
+ 2785.0p 0 2855.0p 0 2870.0p {vdd} 2980.0p {vdd} 2995.0p 0 3105.0p 0
+ 3120.0p {vdd} 3230.0p {vdd} 3245.0p 0 3355.0p 0 3370.0p {vdd} 3395.0p {vdd}
+ 3410.0p 0 3480.0p 0 3495.0p {vdd} 3520.0p {vdd} 3535.0p 0 3605.0p 0
+ 3620.0p {vdd} 3730.0p {vdd} 3745.0p 0 3770.0p 0 3785.0p {vdd} 3855.0p {vdd}
+ 3870.0p 0 3895.0p 0 3910.0p {vdd} 3980.0p {vdd} 3995.0p 0 4020.0p 0
+ 4035.0p {vdd} 4105.0p {vdd} 4120.0p 0 4230.0p 0 4245.0p {vdd} 4270.0p {vdd}
+ 4285.0p 0 4355.0p 0 4370.0p {vdd} 4480.0p {vdd} 4495.0p 0 4605.0p 0
+ 4620.0p {vdd} 4645.0p {vdd} 4660.0p 0 4730.0p 0 4745.0p {vdd} 4770.0p {vdd}
+ 4785.0p 0 4855.0p 0 4870.0p {vdd} 4980.0p {vdd} 4995.0p 0 5105.0p 0
+ 5120.0p {vdd} 5230.0p {vdd} 5245.0p 0 5270.0p 0 5285.0p {vdd} 5355.0p {vdd}
+ 5370.0p 0 5480.0p 0 5495.0p {vdd} 5520.0p {vdd} 5535.0p 0 5605.0p 0
+ 5620.0p {vdd} 5730.0p {vdd} 5745.0p 0 5770.0p 0 5785.0p {vdd} 5855.0p {vdd}
+ 5870.0p 0 5895.0p 0 5910.0p {vdd} 5980.0p {vdd} 5995.0p 0 6105.0p 0
+ 6120.0p {vdd} 6230.0p {vdd} 6245.0p 0 6355.0p 0 6370.0p {vdd} 6480.0p {vdd}
+ 6495.0p 0 6605.0p 0 6620.0p {vdd} 6645.0p {vdd} 6660.0p 0 6730.0p 0
+ 6745.0p {vdd} 6855.0p {vdd} 6870.0p 0 6895.0p 0 6910.0p {vdd} 6980.0p {vdd}
+ 6995.0p 0 7020.0p 0 7035.0p {vdd} 7105.0p {vdd} 7120.0p 0 7145.0p 0
+ 7160.0p {vdd} 7230.0p {vdd} 7245.0p 0 7270.0p 0 7285.0p {vdd} 7355.0p {vdd}
+ 7370.0p 0 7480.0p 0 7495.0p {vdd} 7605.0p {vdd} 7620.0p 0 7730.0p 0
+ 7745.0p {vdd} 7770.0p {vdd} 7785.0p 0 7855.0p 0 7870.0p {vdd} 7895.0p {vdd}
+ 7910.0p 0 7980.0p 0 7995.0p {vdd} 8020.0p {vdd} 8035.0p 0 8105.0p 0
+ 8120.0p {vdd} 8230.0p {vdd} 8245.0p 0 8270.0p 0 8285.0p {vdd} 8355.0p {vdd}
+ 8370.0p 0 8395.0p 0 8410.0p {vdd} 8480.0p {vdd} 8495.0p 0 8605.0p 0
+ 8620.0p {vdd} 8645.0p {vdd} 8660.0p 0 8730.0p 0 8745.0p {vdd} 8770.0p {vdd}
+ 8785.0p 0 8855.0p 0 8870.0p {vdd} 8980.0p {vdd} 8995.0p 0 9105.0p 0
+ 9120.0p {vdd} 9145.0p {vdd} 9160.0p 0 9230.0p 0 9245.0p {vdd} 9355.0p {vdd}
+ 9370.0p 0 9480.0p 0 9495.0p {vdd} 9520.0p {vdd} 9535.0p 0 9605.0p 0
+ 9620.0p {vdd} 9730.0p {vdd} 9745.0p 0 9770.0p 0 9785.0p {vdd} 9855.0p {vdd}
+ 9870.0p 0 9980.0p 0 9995.0p {vdd} 10105.0p {vdd} 10120.0p 0 10145.0p 0
+ 10160.0p {vdd} 10230.0p {vdd} 10245.0p 0 10355.0p 0 10370.0p {vdd}
+ 10480.0p {vdd} 10495.0p 0 10605.0p 0 10620.0p {vdd} 10730.0p {vdd}
+ 10745.0p 0 10770.0p 0 10785.0p {vdd} 10855.0p {vdd} 10870.0p 0 10980.0p 0
+ 10995.0p {vdd} 11105.0p {vdd} 11120.0p 0 11145.0p 0 11160.0p {vdd}
+ 11230.0p {vdd} 11245.0p 0 11270.0p 0 11285.0p {vdd} 11355.0p {vdd}
+ 11370.0p 0 11395.0p 0 11410.0p {vdd} 11480.0p {vdd} 11495.0p 0 11605.0p 0
+ 11620.0p {vdd} 11730.0p {vdd} 11745.0p 0 11770.0p 0 11785.0p {vdd}
+ 11855.0p {vdd} 11870.0p 0 11980.0p 0 11995.0p {vdd} 12020.0p {vdd}
+ 12035.0p 0 12105.0p 0 12120.0p {vdd} 12145.0p {vdd} 12160.0p 0 12230.0p 0
+ 12245.0p {vdd} 12355.0p {vdd} 12370.0p 0 12395.0p 0 12410.0p {vdd}
+ 12480.0p {vdd} 12495.0p 0 12605.0p 0 12620.0p {vdd} 12730.0p {vdd}
+ 12745.0p 0 12855.0p 0 12870.0p {vdd} 12895.0p {vdd} 12910.0p 0 12980.0p 0
+ 12995.0p {vdd} 13105.0p {vdd} 13120.0p 0 13230.0p 0 13245.0p {vdd}
+ 13355.0p {vdd} 13370.0p 0 13395.0p 0 13410.0p {vdd} 13480.0p {vdd}
+ 13495.0p 0 13520.0p 0 13535.0p {vdd} 13605.0p {vdd} 13620.0p 0 13730.0p 0
+ 13745.0p {vdd} 13855.0p {vdd} 13870.0p 0 13895.0p 0 13910.0p {vdd}
+ 13980.0p {vdd} 13995.0p 0 14020.0p 0 14035.0p {vdd} 14105.0p {vdd}
+ 14120.0p 0 14230.0p 0 14245.0p {vdd} 14270.0p {vdd} 14285.0p 0 14355.0p 0
+ 14370.0p {vdd} 14480.0p {vdd} 14495.0p 0 14520.0p 0 14535.0p {vdd}
+ 14605.0p {vdd} 14620.0p 0 14730.0p 0 14745.0p {vdd} 14770.0p {vdd}
+ 14785.0p 0 14855.0p 0 14870.0p {vdd} 14980.0p {vdd} 14995.0p 0 15105.0p 0
+ 15120.0p {vdd} 15230.0p {vdd} 15245.0p 0 15355.0p 0 15370.0p {vdd}
+ 15480.0p {vdd} 15495.0p 0 15605.0p 0 15620.0p {vdd} 15730.0p {vdd}
+ 15745.0p 0 15770.0p 0 15785.0p {vdd} 15855.0p {vdd} 15870.0p 0 15895.0p 0
+ 15910.0p {vdd} 15980.0p {vdd} 15995.0p 0 16020.0p 0 16035.0p {vdd}
+ 16105.0p {vdd} 16120.0p 0 16145.0p 0 16160.0p {vdd} 16230.0p {vdd}
+ 16245.0p 0 16270.0p 0 16285.0p {vdd} 16355.0p {vdd} 16370.0p 0 16395.0p 0
+ 16410.0p {vdd} 16480.0p {vdd} 16495.0p 0 16605.0p 0 16620.0p {vdd}
+ 16645.0p {vdd} 16660.0p 0 16730.0p 0 16745.0p {vdd} 16770.0p {vdd}
+ 16785.0p 0 16855.0p 0 16870.0p {vdd} 16895.0p {vdd} 16910.0p 0 16980.0p 0
+ 16995.0p {vdd} 17020.0p {vdd} 17035.0p 0 17105.0p 0 17120.0p {vdd}
+ 17145.0p {vdd} 17160.0p 0 17230.0p 0 17245.0p {vdd} 17355.0p {vdd}
+ 17370.0p 0 17480.0p 0 17495.0p {vdd} 17520.0p {vdd} 17535.0p 0 17605.0p 0
+ 17620.0p {vdd} 17645.0p {vdd} 17660.0p 0 17730.0p 0 17745.0p {vdd}
+ 17770.0p {vdd} 17785.0p 0 17855.0p 0 17870.0p {vdd} 17895.0p {vdd}
+ 17910.0p 0 17980.0p 0 17995.0p {vdd} 18105.0p {vdd} 18120.0p 0 18145.0p 0
+ 18160.0p {vdd} 18230.0p {vdd} 18245.0p 0 18355.0p 0 18370.0p {vdd}
+ 18395.0p {vdd} 18410.0p 0 18480.0p 0 18495.0p {vdd} 18520.0p {vdd}
+ 18535.0p 0 18605.0p 0 18620.0p {vdd} 18645.0p {vdd} 18660.0p 0 18730.0p 0
+ 18745.0p {vdd} 18855.0p {vdd} 18870.0p 0 18980.0p 0 18995.0p {vdd}
+ 19105.0p {vdd} 19120.0p 0 19230.0p 0 19245.0p {vdd} 19270.0p {vdd}
+ 19285.0p 0 19355.0p 0 19370.0p {vdd} 19395.0p {vdd} 19410.0p 0 19480.0p 0
+ 19495.0p {vdd} 19605.0p {vdd} 19620.0p 0 19645.0p 0 19660.0p {vdd}
+ 19730.0p {vdd} 19745.0p 0 19770.0p 0 19785.0p {vdd} 19855.0p {vdd}
+ 19870.0p 0 19895.0p 0 19910.0p {vdd} 19980.0p {vdd} 19995.0p 0 20105.0p 0
+ 20120.0p {vdd} 20145.0p {vdd} 20160.0p 0 20230.0p 0 20245.0p {vdd}
+ 20355.0p {vdd} 20370.0p 0 20480.0p 0 20495.0p {vdd} 20520.0p {vdd}
+ 20535.0p 0 20605.0p 0 20620.0p {vdd} 20645.0p {vdd} 20660.0p 0 20730.0p 0
+ 20745.0p {vdd} 20855.0p {vdd} 20870.0p 0 20980.0p 0 20995.0p {vdd}
+ 21105.0p {vdd} 21120.0p 0 21145.0p 0 21160.0p {vdd} 21230.0p {vdd}
+ 21245.0p 0 21355.0p 0 21370.0p {vdd} 21395.0p {vdd} 21410.0p 0 21480.0p 0
+ 21495.0p {vdd} 21605.0p {vdd} 21620.0p 0 21645.0p 0 21660.0p {vdd}
+ 21730.0p {vdd} 21745.0p 0 21770.0p 0 21785.0p {vdd} 21855.0p {vdd}
+ 21870.0p 0 21980.0p 0 21995.0p {vdd} 22105.0p {vdd} 22120.0p 0
+ ) td={ck_delay}
Veb eb_src 0 pwl(
+ 0.0p 0 230.0p 0 245.0p {vdd} 270.0p {vdd} 285.0p 0 355.0p 0 370.0p {vdd}
+ 395.0p {vdd} 410.0p 0 480.0p 0 495.0p {vdd} 520.0p {vdd} 535.0p 0 605.0p 0
+ 620.0p {vdd} 730.0p {vdd} 745.0p 0 770.0p 0 785.0p {vdd} 855.0p {vdd}
+ 870.0p 0 895.0p 0 910.0p {vdd} 980.0p {vdd} 995.0p 0 1020.0p 0 1035.0p {vdd}
+ 1105.0p {vdd} 1120.0p 0 1145.0p 0 1160.0p {vdd} 1230.0p {vdd} 1245.0p 0
+ 1270.0p 0 1285.0p {vdd} 1355.0p {vdd} 1370.0p 0 1480.0p 0 1495.0p {vdd}
+ 1605.0p {vdd} 1620.0p 0 1645.0p 0 1660.0p {vdd} 1730.0p {vdd} 1745.0p 0
+ 1770.0p 0 1785.0p {vdd} 1855.0p {vdd} 1870.0p 0 1895.0p 0 1910.0p {vdd}
+ 1980.0p {vdd} 1995.0p 0 2020.0p 0 2035.0p {vdd} 2105.0p {vdd} 2120.0p 0
+ 2230.0p 0 2245.0p {vdd} 2270.0p {vdd} 2285.0p 0 2355.0p 0 2370.0p {vdd}
+ 2480.0p {vdd} 2495.0p 0 2520.0p 0 2535.0p {vdd} 2605.0p {vdd} 2620.0p 0
+ 2645.0p 0 2660.0p {vdd} 2730.0p {vdd} 2745.0p 0 2770.0p 0 2785.0p {vdd}
+ 2855.0p {vdd} 2870.0p 0 2980.0p 0 2995.0p {vdd} 3105.0p {vdd} 3120.0p 0
+ 3230.0p 0 3245.0p {vdd} 3355.0p {vdd} 3370.0p 0 3395.0p 0 3410.0p {vdd}
+ 3480.0p {vdd} 3495.0p 0 3520.0p 0 3535.0p {vdd} 3605.0p {vdd} 3620.0p 0
+ 3730.0p 0 3745.0p {vdd} 3770.0p {vdd} 3785.0p 0 3855.0p 0 3870.0p {vdd}
+ 3895.0p {vdd} 3910.0p 0 3980.0p 0 3995.0p {vdd} 4020.0p {vdd} 4035.0p 0
+ 4105.0p 0 4120.0p {vdd} 4230.0p {vdd} 4245.0p 0 4270.0p 0 4285.0p {vdd}
+ 4355.0p {vdd} 4370.0p 0 4480.0p 0 4495.0p {vdd} 4605.0p {vdd} 4620.0p 0
+ 4645.0p 0 4660.0p {vdd} 4730.0p {vdd} 4745.0p 0 4770.0p 0 4785.0p {vdd}
+ 4855.0p {vdd} 4870.0p 0 4980.0p 0 4995.0p {vdd} 5105.0p {vdd} 5120.0p 0
+ 5230.0p 0 5245.0p {vdd} 5270.0p {vdd} 5285.0p 0 5355.0p 0 5370.0p {vdd}
+ 5480.0p {vdd} 5495.0p 0 5520.0p 0 5535.0p {vdd} 5605.0p {vdd} 5620.0p 0
+ 5730.0p 0 5745.0p {vdd} 5770.0p {vdd} 5785.0p 0 5855.0p 0 5870.0p {vdd}
+ 5895.0p {vdd} 5910.0p 0 5980.0p 0 5995.0p {vdd} 6105.0p {vdd} 6120.0p 0
+ 6230.0p 0 6245.0p {vdd} 6355.0p {vdd} 6370.0p 0 6480.0p 0 6495.0p {vdd}
+ 6605.0p {vdd} 6620.0p 0 6645.0p 0 6660.0p {vdd} 6730.0p {vdd} 6745.0p 0
+ 6855.0p 0 6870.0p {vdd} 6895.0p {vdd} 6910.0p 0 6980.0p 0 6995.0p {vdd}
+ 7020.0p {vdd} 7035.0p 0 7105.0p 0 7120.0p {vdd} 7145.0p {vdd} 7160.0p 0
+ 7230.0p 0 7245.0p {vdd} 7270.0p {vdd} 7285.0p 0 7355.0p 0 7370.0p {vdd}
+ 7480.0p {vdd} 7495.0p 0 7605.0p 0 7620.0p {vdd} 7730.0p {vdd} 7745.0p 0
+ 7770.0p 0 7785.0p {vdd} 7855.0p {vdd} 7870.0p 0 7895.0p 0 7910.0p {vdd}
+ 7980.0p {vdd} 7995.0p 0 8020.0p 0 8035.0p {vdd} 8105.0p {vdd} 8120.0p 0
+ 8230.0p 0 8245.0p {vdd} 8270.0p {vdd} 8285.0p 0 8355.0p 0 8370.0p {vdd}
+ 8395.0p {vdd} 8410.0p 0 8480.0p 0 8495.0p {vdd} 8605.0p {vdd} 8620.0p 0
+ 8645.0p 0 8660.0p {vdd} 8730.0p {vdd} 8745.0p 0 8770.0p 0 8785.0p {vdd}
+ 8855.0p {vdd} 8870.0p 0 8980.0p 0 8995.0p {vdd} 9105.0p {vdd} 9120.0p 0
+ 9145.0p 0 9160.0p {vdd} 9230.0p {vdd} 9245.0p 0 9355.0p 0 9370.0p {vdd}
+ 9480.0p {vdd} 9495.0p 0 9520.0p 0 9535.0p {vdd} 9605.0p {vdd} 9620.0p 0
+ 9730.0p 0 9745.0p {vdd} 9770.0p {vdd} 9785.0p 0 9855.0p 0 9870.0p {vdd}
+ 9980.0p {vdd} 9995.0p 0 10105.0p 0 10120.0p {vdd} 10145.0p {vdd} 10160.0p 0
+ 10230.0p 0 10245.0p {vdd} 10355.0p {vdd} 10370.0p 0 10480.0p 0
+ 10495.0p {vdd} 10605.0p {vdd} 10620.0p 0 10730.0p 0 10745.0p {vdd}
+ 10770.0p {vdd} 10785.0p 0 10855.0p 0 10870.0p {vdd} 10980.0p {vdd}
+ 10995.0p 0 11105.0p 0 11120.0p {vdd} 11145.0p {vdd} 11160.0p 0 11230.0p 0
+ 11245.0p {vdd} 11270.0p {vdd} 11285.0p 0 11355.0p 0 11370.0p {vdd}
+ 11395.0p {vdd} 11410.0p 0 11480.0p 0 11495.0p {vdd} 11605.0p {vdd}
+ 11620.0p 0 11730.0p 0 11745.0p {vdd} 11770.0p {vdd} 11785.0p 0 11855.0p 0
+ 11870.0p {vdd} 11980.0p {vdd} 11995.0p 0 12020.0p 0 12035.0p {vdd}
+ 12105.0p {vdd} 12120.0p 0 12145.0p 0 12160.0p {vdd} 12230.0p {vdd}
+ 12245.0p 0 12355.0p 0 12370.0p {vdd} 12395.0p {vdd} 12410.0p 0 12480.0p 0
+ 12495.0p {vdd} 12605.0p {vdd} 12620.0p 0 12730.0p 0 12745.0p {vdd}
+ 12855.0p {vdd} 12870.0p 0 12895.0p 0 12910.0p {vdd} 12980.0p {vdd}
+ 12995.0p 0 13105.0p 0 13120.0p {vdd} 13230.0p {vdd} 13245.0p 0 13355.0p 0
+ 13370.0p {vdd} 13395.0p {vdd} 13410.0p 0 13480.0p 0 13495.0p {vdd}
+ 13520.0p {vdd} 13535.0p 0 13605.0p 0 13620.0p {vdd} 13730.0p {vdd}
+ 13745.0p 0 13855.0p 0 13870.0p {vdd} 13895.0p {vdd} 13910.0p 0 13980.0p 0
+ 13995.0p {vdd} 14020.0p {vdd} 14035.0p 0 14105.0p 0 14120.0p {vdd}
+ 14230.0p {vdd} 14245.0p 0 14270.0p 0 14285.0p {vdd} 14355.0p {vdd}
+ 14370.0p 0 14480.0p 0 14495.0p {vdd} 14520.0p {vdd} 14535.0p 0 14605.0p 0
+ 14620.0p {vdd} 14730.0p {vdd} 14745.0p 0 14770.0p 0 14785.0p {vdd}
+ 14855.0p {vdd} 14870.0p 0 14980.0p 0 14995.0p {vdd} 15105.0p {vdd}
+ 15120.0p 0 15230.0p 0 15245.0p {vdd} 15355.0p {vdd} 15370.0p 0 15480.0p 0
+ 15495.0p {vdd} 15605.0p {vdd} 15620.0p 0 15730.0p 0 15745.0p {vdd}
+ 15770.0p {vdd} 15785.0p 0 15855.0p 0 15870.0p {vdd} 15895.0p {vdd}
+ 15910.0p 0 15980.0p 0 15995.0p {vdd} 16020.0p {vdd} 16035.0p 0 16105.0p 0
+ 16120.0p {vdd} 16145.0p {vdd} 16160.0p 0 16230.0p 0 16245.0p {vdd}
+ 16270.0p {vdd} 16285.0p 0 16355.0p 0 16370.0p {vdd} 16395.0p {vdd}
+ 16410.0p 0 16480.0p 0 16495.0p {vdd} 16605.0p {vdd} 16620.0p 0 16645.0p 0
+ 16660.0p {vdd} 16730.0p {vdd} 16745.0p 0 16770.0p 0 16785.0p {vdd}
+ 16855.0p {vdd} 16870.0p 0 16895.0p 0 16910.0p {vdd} 16980.0p {vdd}
+ 16995.0p 0 17020.0p 0 17035.0p {vdd} 17105.0p {vdd} 17120.0p 0 17145.0p 0
+ 17160.0p {vdd} 17230.0p {vdd} 17245.0p 0 17355.0p 0 17370.0p {vdd}
+ 17480.0p {vdd} 17495.0p 0 17520.0p 0 17535.0p {vdd} 17605.0p {vdd}
+ 17620.0p 0 17645.0p 0 17660.0p {vdd} 17730.0p {vdd} 17745.0p 0 17770.0p 0
+ 17785.0p {vdd} 17855.0p {vdd} 17870.0p 0 17895.0p 0 17910.0p {vdd}
+ 17980.0p {vdd} 17995.0p 0 18105.0p 0 18120.0p {vdd} 18145.0p {vdd}
+ 18160.0p 0 18230.0p 0 18245.0p {vdd} 18355.0p {vdd} 18370.0p 0 18395.0p 0
+ 18410.0p {vdd} 18480.0p {vdd} 18495.0p 0 18520.0p 0 18535.0p {vdd}
+ 18605.0p {vdd} 18620.0p 0 18645.0p 0 18660.0p {vdd} 18730.0p {vdd}
+ 18745.0p 0 18855.0p 0 18870.0p {vdd} 18980.0p {vdd} 18995.0p 0 19105.0p 0
+ 19120.0p {vdd} 19230.0p {vdd} 19245.0p 0 19270.0p 0 19285.0p {vdd}
+ 19355.0p {vdd} 19370.0p 0 19395.0p 0 19410.0p {vdd} 19480.0p {vdd}
+ 19495.0p 0 19605.0p 0 19620.0p {vdd} 19645.0p {vdd} 19660.0p 0 19730.0p 0
+ 19745.0p {vdd} 19770.0p {vdd} 19785.0p 0 19855.0p 0 19870.0p {vdd}
+ 19895.0p {vdd} 19910.0p 0 19980.0p 0 19995.0p {vdd} 20105.0p {vdd}
+ 20120.0p 0 20145.0p 0 20160.0p {vdd} 20230.0p {vdd} 20245.0p 0 20355.0p 0
+ 20370.0p {vdd} 20480.0p {vdd} 20495.0p 0 20520.0p 0 20535.0p {vdd}
+ 20605.0p {vdd} 20620.0p 0 20645.0p 0 20660.0p {vdd} 20730.0p {vdd}
+ 20745.0p 0 20855.0p 0 20870.0p {vdd} 20980.0p {vdd} 20995.0p 0 21105.0p 0
+ 21120.0p {vdd} 21145.0p {vdd} 21160.0p 0 21230.0p 0 21245.0p {vdd}
+ 21355.0p {vdd} 21370.0p 0 21395.0p 0 21410.0p {vdd} 21480.0p {vdd}
+ 21495.0p 0 21605.0p 0 21620.0p {vdd} 21645.0p {vdd} 21660.0p 0 21730.0p 0
+ 21745.0p {vdd} 21770.0p {vdd} 21785.0p 0 21855.0p 0 21870.0p {vdd}
+ 21980.0p {vdd} 21995.0p 0 22105.0p 0 22120.0p {vdd}
+ ) td={ck_delay}
Vo  o_src  0 pwl(
+ 0.0p {vdd} 292.5p {vdd} 307.5p 0 332.5p 0 347.5p {vdd} 417.5p {vdd} 432.5p 0
+ 457.5p 0 472.5p {vdd} 542.5p {vdd} 557.5p 0 667.5p 0 682.5p {vdd}
+ 707.5p {vdd} 722.5p 0 792.5p 0 807.5p {vdd} 832.5p {vdd} 847.5p 0 917.5p 0
+ 932.5p {vdd} 1042.5p {vdd} 1057.5p 0 1167.5p 0 1182.5p {vdd} 1207.5p {vdd}
+ 1222.5p 0 1292.5p 0 1307.5p {vdd} 1417.5p {vdd} 1432.5p 0 1542.5p 0
+ 1557.5p {vdd} 1582.5p {vdd} 1597.5p 0 1667.5p 0 1682.5p {vdd} 1792.5p {vdd}
+ 1807.5p 0 1832.5p 0 1847.5p {vdd} 1917.5p {vdd} 1932.5p 0 2042.5p 0
+ 2057.5p {vdd} 2167.5p {vdd} 2182.5p 0 2207.5p 0 2222.5p {vdd} 2292.5p {vdd}
+ 2307.5p 0 2417.5p 0 2432.5p {vdd} 2542.5p {vdd} 2557.5p 0 2667.5p 0
+ 2682.5p {vdd} 2792.5p {vdd} 2807.5p 0 2832.5p 0 2847.5p {vdd} 2917.5p {vdd}
+ 2932.5p 0 3042.5p 0 3057.5p {vdd} 3167.5p {vdd} 3182.5p 0 3207.5p 0
+ 3222.5p {vdd} 3292.5p {vdd} 3307.5p 0 3332.5p 0 3347.5p {vdd} 3417.5p {vdd}
+ 3432.5p 0 3457.5p 0 3472.5p {vdd} 3542.5p {vdd} 3557.5p 0 3667.5p 0
+ 3682.5p {vdd} 3792.5p {vdd} 3807.5p 0 3832.5p 0 3847.5p {vdd} 3917.5p {vdd}
+ 3932.5p 0 4042.5p 0 4057.5p {vdd} 4082.5p {vdd} 4097.5p 0 4167.5p 0
+ 4182.5p {vdd} 4207.5p {vdd} 4222.5p 0 4292.5p 0 4307.5p {vdd} 4417.5p {vdd}
+ 4432.5p 0 4457.5p 0 4472.5p {vdd} 4542.5p {vdd} 4557.5p 0 4667.5p 0
+ 4682.5p {vdd} 4792.5p {vdd} 4807.5p 0 4917.5p 0 4932.5p {vdd} 4957.5p {vdd}
+ 4972.5p 0 5042.5p 0 5057.5p {vdd} 5167.5p {vdd} 5182.5p 0 5292.5p 0
+ 5307.5p {vdd} 5417.5p {vdd} 5432.5p 0 5457.5p 0 5472.5p {vdd} 5542.5p {vdd}
+ 5557.5p 0 5582.5p 0 5597.5p {vdd} 5667.5p {vdd} 5682.5p 0 5792.5p 0
+ 5807.5p {vdd} 5917.5p {vdd} 5932.5p 0 5957.5p 0 5972.5p {vdd} 6042.5p {vdd}
+ 6057.5p 0 6082.5p 0 6097.5p {vdd} 6167.5p {vdd} 6182.5p 0 6292.5p 0
+ 6307.5p {vdd} 6332.5p {vdd} 6347.5p 0 6417.5p 0 6432.5p {vdd} 6542.5p {vdd}
+ 6557.5p 0 6582.5p 0 6597.5p {vdd} 6667.5p {vdd} 6682.5p 0 6792.5p 0
+ 6807.5p {vdd} 6832.5p {vdd} 6847.5p 0 6917.5p 0 6932.5p {vdd} 7042.5p {vdd}
+ 7057.5p 0 7167.5p 0 7182.5p {vdd} 7292.5p {vdd} 7307.5p 0 7417.5p 0
+ 7432.5p {vdd} 7542.5p {vdd} 7557.5p 0 7667.5p 0 7682.5p {vdd} 7792.5p {vdd}
+ 7807.5p 0 7832.5p 0 7847.5p {vdd} 7917.5p {vdd} 7932.5p 0 7957.5p 0
+ 7972.5p {vdd} 8042.5p {vdd} 8057.5p 0 8082.5p 0 8097.5p {vdd} 8167.5p {vdd}
+ 8182.5p 0 8207.5p 0 8222.5p {vdd} 8292.5p {vdd} 8307.5p 0 8332.5p 0
+ 8347.5p {vdd} 8417.5p {vdd} 8432.5p 0 8457.5p 0 8472.5p {vdd} 8542.5p {vdd}
+ 8557.5p 0 8667.5p 0 8682.5p {vdd} 8707.5p {vdd} 8722.5p 0 8792.5p 0
+ 8807.5p {vdd} 8832.5p {vdd} 8847.5p 0 8917.5p 0 8932.5p {vdd} 8957.5p {vdd}
+ 8972.5p 0 9042.5p 0 9057.5p {vdd} 9082.5p {vdd} 9097.5p 0 9167.5p 0
+ 9182.5p {vdd} 9207.5p {vdd} 9222.5p 0 9292.5p 0 9307.5p {vdd} 9417.5p {vdd}
+ 9432.5p 0 9542.5p 0 9557.5p {vdd} 9582.5p {vdd} 9597.5p 0 9667.5p 0
+ 9682.5p {vdd} 9707.5p {vdd} 9722.5p 0 9792.5p 0 9807.5p {vdd} 9832.5p {vdd}
+ 9847.5p 0 9917.5p 0 9932.5p {vdd} 9957.5p {vdd} 9972.5p 0 10042.5p 0
+ 10057.5p {vdd} 10167.5p {vdd} 10182.5p 0 10207.5p 0 10222.5p {vdd}
+ 10292.5p {vdd} 10307.5p 0 10417.5p 0 10432.5p {vdd} 10457.5p {vdd}
+ 10472.5p 0 10542.5p 0 10557.5p {vdd} 10582.5p {vdd} 10597.5p 0 10667.5p 0
+ 10682.5p {vdd} 10707.5p {vdd} 10722.5p 0 10792.5p 0 10807.5p {vdd}
+ 10917.5p {vdd} 10932.5p 0 11042.5p 0 11057.5p {vdd} 11167.5p {vdd}
+ 11182.5p 0 11292.5p 0 11307.5p {vdd} 11332.5p {vdd} 11347.5p 0 11417.5p 0
+ 11432.5p {vdd} 11457.5p {vdd} 11472.5p 0 11542.5p 0 11557.5p {vdd}
+ 11667.5p {vdd} 11682.5p 0 11707.5p 0 11722.5p {vdd} 11792.5p {vdd}
+ 11807.5p 0 11832.5p 0 11847.5p {vdd} 11917.5p {vdd} 11932.5p 0 11957.5p 0
+ 11972.5p {vdd} 12042.5p {vdd} 12057.5p 0 12167.5p 0 12182.5p {vdd}
+ 12207.5p {vdd} 12222.5p 0 12292.5p 0 12307.5p {vdd} 12417.5p {vdd}
+ 12432.5p 0 12542.5p 0 12557.5p {vdd} 12582.5p {vdd} 12597.5p 0 12667.5p 0
+ 12682.5p {vdd} 12707.5p {vdd} 12722.5p 0 12792.5p 0 12807.5p {vdd}
+ 12917.5p {vdd} 12932.5p 0 13042.5p 0 13057.5p {vdd} 13167.5p {vdd}
+ 13182.5p 0 13207.5p 0 13222.5p {vdd} 13292.5p {vdd} 13307.5p 0 13417.5p 0
+ 13432.5p {vdd} 13457.5p {vdd} 13472.5p 0 13542.5p 0 13557.5p {vdd}
+ 13667.5p {vdd} 13682.5p 0 13707.5p 0 13722.5p {vdd} 13792.5p {vdd}
+ 13807.5p 0 13832.5p 0 13847.5p {vdd} 13917.5p {vdd} 13932.5p 0 14042.5p 0
+ 14057.5p {vdd} 14167.5p {vdd} 14182.5p 0 14292.5p 0 14307.5p {vdd}
+ 14417.5p {vdd} 14432.5p 0 14542.5p 0 14557.5p {vdd} 14582.5p {vdd}
+ 14597.5p 0 14667.5p 0 14682.5p {vdd} 14792.5p {vdd} 14807.5p 0 14832.5p 0
+ 14847.5p {vdd} 14917.5p {vdd} 14932.5p 0 14957.5p 0 14972.5p {vdd}
+ 15042.5p {vdd} 15057.5p 0 15082.5p 0 15097.5p {vdd} 15167.5p {vdd}
+ 15182.5p 0 15207.5p 0 15222.5p {vdd} 15292.5p {vdd} 15307.5p 0 15417.5p 0
+ 15432.5p {vdd} 15542.5p {vdd} 15557.5p 0 15667.5p 0 15682.5p {vdd}
+ 15707.5p {vdd} 15722.5p 0 15792.5p 0 15807.5p {vdd} 15832.5p {vdd}
+ 15847.5p 0 15917.5p 0 15932.5p {vdd} 15957.5p {vdd} 15972.5p 0 16042.5p 0
+ 16057.5p {vdd} 16167.5p {vdd} 16182.5p 0 16207.5p 0 16222.5p {vdd}
+ 16292.5p {vdd} 16307.5p 0 16332.5p 0 16347.5p {vdd} 16417.5p {vdd}
+ 16432.5p 0 16542.5p 0 16557.5p {vdd} 16582.5p {vdd} 16597.5p 0 16667.5p 0
+ 16682.5p {vdd} 16707.5p {vdd} 16722.5p 0 16792.5p 0 16807.5p {vdd}
+ 16917.5p {vdd} 16932.5p 0 17042.5p 0 17057.5p {vdd} 17082.5p {vdd}
+ 17097.5p 0 17167.5p 0 17182.5p {vdd} 17292.5p {vdd} 17307.5p 0 17417.5p 0
+ 17432.5p {vdd} 17457.5p {vdd} 17472.5p 0 17542.5p 0 17557.5p {vdd}
+ 17667.5p {vdd} 17682.5p 0 17707.5p 0 17722.5p {vdd} 17792.5p {vdd}
+ 17807.5p 0 17917.5p 0 17932.5p {vdd} 18042.5p {vdd} 18057.5p 0 18082.5p 0
+ 18097.5p {vdd} 18167.5p {vdd} 18182.5p 0 18292.5p 0 18307.5p {vdd}
+ 18417.5p {vdd} 18432.5p 0 18542.5p 0 18557.5p {vdd} 18667.5p {vdd}
+ 18682.5p 0 18707.5p 0 18722.5p {vdd} 18792.5p {vdd} 18807.5p 0 18917.5p 0
+ 18932.5p {vdd} 19042.5p {vdd} 19057.5p 0 19082.5p 0 19097.5p {vdd}
+ 19167.5p {vdd} 19182.5p 0 19207.5p 0 19222.5p {vdd} 19292.5p {vdd}
+ 19307.5p 0 19332.5p 0 19347.5p {vdd} 19417.5p {vdd} 19432.5p 0 19542.5p 0
+ 19557.5p {vdd} 19667.5p {vdd} 19682.5p 0 19707.5p 0 19722.5p {vdd}
+ 19792.5p {vdd} 19807.5p 0 19917.5p 0 19932.5p {vdd} 19957.5p {vdd}
+ 19972.5p 0 20042.5p 0 20057.5p {vdd} 20082.5p {vdd} 20097.5p 0 20167.5p 0
+ 20182.5p {vdd} 20292.5p {vdd} 20307.5p 0 20332.5p 0 20347.5p {vdd}
+ 20417.5p {vdd} 20432.5p 0 20542.5p 0 20557.5p {vdd} 20667.5p {vdd}
+ 20682.5p 0 20792.5p 0 20807.5p {vdd} 20832.5p {vdd} 20847.5p 0 20917.5p 0
+ 20932.5p {vdd} 21042.5p {vdd} 21057.5p 0 21167.5p 0 21182.5p {vdd}
+ 21292.5p {vdd} 21307.5p 0 21332.5p 0 21347.5p {vdd} 21417.5p {vdd}
+ 21432.5p 0 21457.5p 0 21472.5p {vdd} 21542.5p {vdd} 21557.5p 0 21667.5p 0
+ 21682.5p {vdd} 21792.5p {vdd} 21807.5p 0 21832.5p 0 21847.5p {vdd}
+ 21917.5p {vdd} 21932.5p 0 21957.5p 0 21972.5p {vdd} 22042.5p {vdd}
+ 22057.5p 0 22167.5p 0 22182.5p {vdd}
+ ) td={ck_delay}
Vob ob_src 0 pwl(
+ 0.0p 0 292.5p 0 307.5p {vdd} 332.5p {vdd} 347.5p 0 417.5p 0 432.5p {vdd}
+ 457.5p {vdd} 472.5p 0 542.5p 0 557.5p {vdd} 667.5p {vdd} 682.5p 0 707.5p 0
+ 722.5p {vdd} 792.5p {vdd} 807.5p 0 832.5p 0 847.5p {vdd} 917.5p {vdd}
+ 932.5p 0 1042.5p 0 1057.5p {vdd} 1167.5p {vdd} 1182.5p 0 1207.5p 0
+ 1222.5p {vdd} 1292.5p {vdd} 1307.5p 0 1417.5p 0 1432.5p {vdd} 1542.5p {vdd}
+ 1557.5p 0 1582.5p 0 1597.5p {vdd} 1667.5p {vdd} 1682.5p 0 1792.5p 0
+ 1807.5p {vdd} 1832.5p {vdd} 1847.5p 0 1917.5p 0 1932.5p {vdd} 2042.5p {vdd}
+ 2057.5p 0 2167.5p 0 2182.5p {vdd} 2207.5p {vdd} 2222.5p 0 2292.5p 0
+ 2307.5p {vdd} 2417.5p {vdd} 2432.5p 0 2542.5p 0 2557.5p {vdd} 2667.5p {vdd}
+ 2682.5p 0 2792.5p 0 2807.5p {vdd} 2832.5p {vdd} 2847.5p 0 2917.5p 0
+ 2932.5p {vdd} 3042.5p {vdd} 3057.5p 0 3167.5p 0 3182.5p {vdd} 3207.5p {vdd}
+ 3222.5p 0 3292.5p 0 3307.5p {vdd} 3332.5p {vdd} 3347.5p 0 3417.5p 0
+ 3432.5p {vdd} 3457.5p {vdd} 3472.5p 0 3542.5p 0 3557.5p {vdd} 3667.5p {vdd}
+ 3682.5p 0 3792.5p 0 3807.5p {vdd} 3832.5p {vdd} 3847.5p 0 3917.5p 0
+ 3932.5p {vdd} 4042.5p {vdd} 4057.5p 0 4082.5p 0 4097.5p {vdd} 4167.5p {vdd}
+ 4182.5p 0 4207.5p 0 4222.5p {vdd} 4292.5p {vdd} 4307.5p 0 4417.5p 0
+ 4432.5p {vdd} 4457.5p {vdd} 4472.5p 0 4542.5p 0 4557.5p {vdd} 4667.5p {vdd}
+ 4682.5p 0 4792.5p 0 4807.5p {vdd} 4917.5p {vdd} 4932.5p 0 4957.5p 0
+ 4972.5p {vdd} 5042.5p {vdd} 5057.5p 0 5167.5p 0 5182.5p {vdd} 5292.5p {vdd}
+ 5307.5p 0 5417.5p 0 5432.5p {vdd} 5457.5p {vdd} 5472.5p 0 5542.5p 0
+ 5557.5p {vdd} 5582.5p {vdd} 5597.5p 0 5667.5p 0 5682.5p {vdd} 5792.5p {vdd}
+ 5807.5p 0 5917.5p 0 5932.5p {vdd} 5957.5p {vdd} 5972.5p 0 6042.5p 0
+ 6057.5p {vdd} 6082.5p {vdd} 6097.5p 0 6167.5p 0 6182.5p {vdd} 6292.5p {vdd}
+ 6307.5p 0 6332.5p 0 6347.5p {vdd} 6417.5p {vdd} 6432.5p 0 6542.5p 0
+ 6557.5p {vdd} 6582.5p {vdd} 6597.5p 0 6667.5p 0 6682.5p {vdd} 6792.5p {vdd}
+ 6807.5p 0 6832.5p 0 6847.5p {vdd} 6917.5p {vdd} 6932.5p 0 7042.5p 0
+ 7057.5p {vdd} 7167.5p {vdd} 7182.5p 0 7292.5p 0 7307.5p {vdd} 7417.5p {vdd}
+ 7432.5p 0 7542.5p 0 7557.5p {vdd} 7667.5p {vdd} 7682.5p 0 7792.5p 0
+ 7807.5p {vdd} 7832.5p {vdd} 7847.5p 0 7917.5p 0 7932.5p {vdd} 7957.5p {vdd}
+ 7972.5p 0 8042.5p 0 8057.5p {vdd} 8082.5p {vdd} 8097.5p 0 8167.5p 0
+ 8182.5p {vdd} 8207.5p {vdd} 8222.5p 0 8292.5p 0 8307.5p {vdd} 8332.5p {vdd}
+ 8347.5p 0 8417.5p 0 8432.5p {vdd} 8457.5p {vdd} 8472.5p 0 8542.5p 0
+ 8557.5p {vdd} 8667.5p {vdd} 8682.5p 0 8707.5p 0 8722.5p {vdd} 8792.5p {vdd}
+ 8807.5p 0 8832.5p 0 8847.5p {vdd} 8917.5p {vdd} 8932.5p 0 8957.5p 0
+ 8972.5p {vdd} 9042.5p {vdd} 9057.5p 0 9082.5p 0 9097.5p {vdd} 9167.5p {vdd}
+ 9182.5p 0 9207.5p 0 9222.5p {vdd} 9292.5p {vdd} 9307.5p 0 9417.5p 0
+ 9432.5p {vdd} 9542.5p {vdd} 9557.5p 0 9582.5p 0 9597.5p {vdd} 9667.5p {vdd}
+ 9682.5p 0 9707.5p 0 9722.5p {vdd} 9792.5p {vdd} 9807.5p 0 9832.5p 0
+ 9847.5p {vdd} 9917.5p {vdd} 9932.5p 0 9957.5p 0 9972.5p {vdd} 10042.5p {vdd}
+ 10057.5p 0 10167.5p 0 10182.5p {vdd} 10207.5p {vdd} 10222.5p 0 10292.5p 0
+ 10307.5p {vdd} 10417.5p {vdd} 10432.5p 0 10457.5p 0 10472.5p {vdd}
+ 10542.5p {vdd} 10557.5p 0 10582.5p 0 10597.5p {vdd} 10667.5p {vdd}
+ 10682.5p 0 10707.5p 0 10722.5p {vdd} 10792.5p {vdd} 10807.5p 0 10917.5p 0
+ 10932.5p {vdd} 11042.5p {vdd} 11057.5p 0 11167.5p 0 11182.5p {vdd}
+ 11292.5p {vdd} 11307.5p 0 11332.5p 0 11347.5p {vdd} 11417.5p {vdd}
+ 11432.5p 0 11457.5p 0 11472.5p {vdd} 11542.5p {vdd} 11557.5p 0 11667.5p 0
+ 11682.5p {vdd} 11707.5p {vdd} 11722.5p 0 11792.5p 0 11807.5p {vdd}
+ 11832.5p {vdd} 11847.5p 0 11917.5p 0 11932.5p {vdd} 11957.5p {vdd}
+ 11972.5p 0 12042.5p 0 12057.5p {vdd} 12167.5p {vdd} 12182.5p 0 12207.5p 0
+ 12222.5p {vdd} 12292.5p {vdd} 12307.5p 0 12417.5p 0 12432.5p {vdd}
+ 12542.5p {vdd} 12557.5p 0 12582.5p 0 12597.5p {vdd} 12667.5p {vdd}
+ 12682.5p 0 12707.5p 0 12722.5p {vdd} 12792.5p {vdd} 12807.5p 0 12917.5p 0
+ 12932.5p {vdd} 13042.5p {vdd} 13057.5p 0 13167.5p 0 13182.5p {vdd}
+ 13207.5p {vdd} 13222.5p 0 13292.5p 0 13307.5p {vdd} 13417.5p {vdd}
+ 13432.5p 0 13457.5p 0 13472.5p {vdd} 13542.5p {vdd} 13557.5p 0 13667.5p 0
+ 13682.5p {vdd} 13707.5p {vdd} 13722.5p 0 13792.5p 0 13807.5p {vdd}
+ 13832.5p {vdd} 13847.5p 0 13917.5p 0 13932.5p {vdd} 14042.5p {vdd}
+ 14057.5p 0 14167.5p 0 14182.5p {vdd} 14292.5p {vdd} 14307.5p 0 14417.5p 0
+ 14432.5p {vdd} 14542.5p {vdd} 14557.5p 0 14582.5p 0 14597.5p {vdd}
+ 14667.5p {vdd} 14682.5p 0 14792.5p 0 14807.5p {vdd} 14832.5p {vdd}
+ 14847.5p 0 14917.5p 0 14932.5p {vdd} 14957.5p {vdd} 14972.5p 0 15042.5p 0
+ 15057.5p {vdd} 15082.5p {vdd} 15097.5p 0 15167.5p 0 15182.5p {vdd}
+ 15207.5p {vdd} 15222.5p 0 15292.5p 0 15307.5p {vdd} 15417.5p {vdd}
+ 15432.5p 0 15542.5p 0 15557.5p {vdd} 15667.5p {vdd} 15682.5p 0 15707.5p 0
+ 15722.5p {vdd} 15792.5p {vdd} 15807.5p 0 15832.5p 0 15847.5p {vdd}
+ 15917.5p {vdd} 15932.5p 0 15957.5p 0 15972.5p {vdd} 16042.5p {vdd}
+ 16057.5p 0 16167.5p 0 16182.5p {vdd} 16207.5p {vdd} 16222.5p 0 16292.5p 0
+ 16307.5p {vdd} 16332.5p {vdd} 16347.5p 0 16417.5p 0 16432.5p {vdd}
+ 16542.5p {vdd} 16557.5p 0 16582.5p 0 16597.5p {vdd} 16667.5p {vdd}
+ 16682.5p 0 16707.5p 0 16722.5p {vdd} 16792.5p {vdd} 16807.5p 0 16917.5p 0
+ 16932.5p {vdd} 17042.5p {vdd} 17057.5p 0 17082.5p 0 17097.5p {vdd}
+ 17167.5p {vdd} 17182.5p 0 17292.5p 0 17307.5p {vdd} 17417.5p {vdd}
+ 17432.5p 0 17457.5p 0 17472.5p {vdd} 17542.5p {vdd} 17557.5p 0 17667.5p 0
+ 17682.5p {vdd} 17707.5p {vdd} 17722.5p 0 17792.5p 0 17807.5p {vdd}
+ 17917.5p {vdd} 17932.5p 0 18042.5p 0 18057.5p {vdd} 18082.5p {vdd}
+ 18097.5p 0 18167.5p 0 18182.5p {vdd} 18292.5p {vdd} 18307.5p 0 18417.5p 0
+ 18432.5p {vdd} 18542.5p {vdd} 18557.5p 0 18667.5p 0 18682.5p {vdd}
+ 18707.5p {vdd} 18722.5p 0 18792.5p 0 18807.5p {vdd} 18917.5p {vdd}
+ 18932.5p 0 19042.5p 0 19057.5p {vdd} 19082.5p {vdd} 19097.5p 0 19167.5p 0
+ 19182.5p {vdd} 19207.5p {vdd} 19222.5p 0 19292.5p 0 19307.5p {vdd}
+ 19332.5p {vdd} 19347.5p 0 19417.5p 0 19432.5p {vdd} 19542.5p {vdd}
+ 19557.5p 0 19667.5p 0 19682.5p {vdd} 19707.5p {vdd} 19722.5p 0 19792.5p 0
+ 19807.5p {vdd} 19917.5p {vdd} 19932.5p 0 19957.5p 0 19972.5p {vdd}
+ 20042.5p {vdd} 20057.5p 0 20082.5p 0 20097.5p {vdd} 20167.5p {vdd}
+ 20182.5p 0 20292.5p 0 20307.5p {vdd} 20332.5p {vdd} 20347.5p 0 20417.5p 0
+ 20432.5p {vdd} 20542.5p {vdd} 20557.5p 0 20667.5p 0 20682.5p {vdd}
+ 20792.5p {vdd} 20807.5p 0 20832.5p 0 20847.5p {vdd} 20917.5p {vdd}
+ 20932.5p 0 21042.5p 0 21057.5p {vdd} 21167.5p {vdd} 21182.5p 0 21292.5p 0
+ 21307.5p {vdd} 21332.5p {vdd} 21347.5p 0 21417.5p 0 21432.5p {vdd}
+ 21457.5p {vdd} 21472.5p 0 21542.5p 0 21557.5p {vdd} 21667.5p {vdd}
+ 21682.5p 0 21792.5p 0 21807.5p {vdd} 21832.5p {vdd} 21847.5p 0 21917.5p 0
+ 21932.5p {vdd} 21957.5p {vdd} 21972.5p 0 22042.5p 0 22057.5p {vdd}
+ 22167.5p {vdd} 22182.5p 0
+ ) td={ck_delay}
Re  e_src  e  100
Reb eb_src eb 100
Ro  o_src  o  100
Rob ob_src ob 100

* ------------------------------------------------------------------------------
* Blocks and loads
* ------------------------------------------------------------------------------

Xclocking ck_in ckb_in div_rst ck ckb c4i c4ib c4q c4qb c2i c2ib c2q c2qb
+ clk_2g clk_2gb vdd 0 clocking
Xdemux e eb o ob c4i c4ib c4q c4qb c2i c2q c2qb clk_2gb
+ d0 d1 d2 d3 d4 d5 d6 d7 vdd_demux 0 demux

* two slicers and a D latch on each phase, about 60 fins of gate
Cck  ck  0 {4f*cscale}
Cckb ckb 0 {4f*cscale}

* logic inputs
Cclk clk_2g 0 {2f*cscale}
Cd0  d0     0 {0.5f*cscale}
Cd1  d1     0 {0.5f*cscale}
Cd2  d2     0 {0.5f*cscale}
Cd3  d3     0 {0.5f*cscale}
Cd4  d4     0 {0.5f*cscale}
Cd5  d5     0 {0.5f*cscale}
Cd6  d6     0 {0.5f*cscale}
Cd7  d7     0 {0.5f*cscale}

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.tran 1p 22n

.control
run
let half = v(vdd)[0]/2
let tend = time[length(time)-1]

* slicer clock delay and supply power after the reset
meas tran ck_delay trig v(ck_in) val=$&half rise=40 targ v(ck) val=$&half rise=40
meas tran clocking_current avg i(Vdd) from=4n to=$&tend
meas tran demux_current avg i(Vdd_demux) from=4n to=$&tend
let ck_delay_ps = ck_delay*1e12
let clocking_uw = -clocking_current*1e6*v(vdd)[0]
let demux_uw = -demux_current*1e6*v(vdd)[0]
echo "ck_delay_ps = $&ck_delay_ps"
echo "clocking_uw = $&clocking_uw"
echo "demux_uw = $&demux_uw"

* Sampling clocks of the 4 GHz stage after the ck edge that opens their data
* window, modulo one ck cycle. The data window is 45 to 130 ps after the ck
* edge of the decision, so it is centred 25 ps after the sampling ck edge.
foreach phase c4q_late c4qb_late
  meas tran sample_delay trig v(ck) val=$&half fall=1 td=10n targ v(xdemux.$phase) val=$&half rise=1 td=10n
  let sample_ps = (sample_delay - 125p*floor(sample_delay/125p))*1e12
  echo "sample_$phase = $&sample_ps"
end
foreach phase c4i_late c4ib_late
  meas tran sample_delay trig v(ck) val=$&half rise=1 td=10n targ v(xdemux.$phase) val=$&half rise=1 td=10n
  let sample_ps = (sample_delay - 125p*floor(sample_delay/125p))*1e12
  echo "sample_$phase = $&sample_ps"
end

compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
* words on the rising edges of clk_2g
let received = vector(512)
let word_time = vector(64)
let words = 0
let search = 4n
let delay_min = 1
let delay_max = -1
let late = 0
while search + 0.7n lt tend
  meas tran rise_time when v(clk_2g)=$&half rise=1 td=$&search
  let before = rise_time - 0.4n
  meas tran fall_time when v(clk_2g)=$&half fall=1 td=$&before
  let window = fall_time - 60p
  foreach j 0 1 2 3 4 5 6 7
    meas tran sample find v(d$j) at=$&rise_time
    let received[8*words+$j] = sample gt half
    let flipped = 0
    if words gt 0
      let flipped = abs(received[8*words+$j] - received[8*words-8+$j])
    end
    if flipped gt 0.5
      meas tran change when v(d$j)=$&half cross=1 td=$&window
      let delay = change - fall_time
      if delay lt delay_min
        let delay_min = delay
      end
      if delay gt delay_max
        let delay_max = delay
      end
      if change gt rise_time
        let late = late + 1
      end
    end
  end
  let word_time[words] = rise_time
  let words = words + 1
  let search = rise_time + 0.3n
end

* Find the bit index of d0 in the first word. Bit a was decided near
* 107.5 ps + a 62.5 ps, and d0 leaves the slice about 0.9 ns before its word.
let guess = floor((word_time[0] - 0.9n - 107.5p)/62.5p)
let best_errors = 1e9
let best_first = 0
let first = guess - 12
while first le guess + 12
  let errors = 0
  let index = 0
  while index lt 8*words
    let bit = first + index
    let errors = errors + abs(received[index] - prbs[bit - 127*floor(bit/127)])
    let index = index + 1
  end
  if errors lt best_errors
    let best_errors = errors
    let best_first = first
  end
  let first = first + 1
end

let bits = 8*words
let even_first = 1 - (best_first - 2*floor(best_first/2))
let latency_ps = (word_time[0] - (107.5p + best_first*62.5p + ck_delay))*1e12
let delay_min_ps = delay_min*1e12
let delay_max_ps = delay_max*1e12
echo "words = $&words"
echo "bits = $&bits"
echo "bit_errors = $&best_errors"
echo "d0_even = $&even_first"
echo "latency_ps = $&latency_ps"
echo "clk2g_to_d_min_ps = $&delay_min_ps"
echo "clk2g_to_d_max_ps = $&delay_max_ps"
echo "changes_after_rise = $&late"
.endc
.end
