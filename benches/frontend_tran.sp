frontend_tran front-end transient with a short NRZ pattern
* ------------------------------------------------------------------------------
* frontend_tran.sp
* Front-end levels and swing at 60 uApp
* ------------------------------------------------------------------------------

.include channel/vcsel_fibre.sp
.include channel/pd_package.sp
.include circuits/assembly/frontend.sp

.param mismatch=1

* supply and aggressors at rest
Vdd     vdd    0     {vdd}
Vagg1   agg1   0     {vdd/2}
Vagg2   agg2   0     {vdd/2}

* optical power, pattern 0110100011101001 from 0.5 ns, 5 ps edges
* The source holds the 62.5 uW mean up to the first bit, so the operating
* point settles both AC couplings before the pattern starts.
Vlaser  laser 0  pwl(
+ 0 62.5u  500p 62.5u  505p 25u  562.5p 25u
+ 567.5p 100u  625p 100u  630p 100u  687.5p 100u
+ 692.5p 25u  750p 25u  755p 100u  812.5p 100u
+ 817.5p 25u  875p 25u  880p 25u  937.5p 25u
+ 942.5p 25u  1000p 25u  1005p 100u  1062.5p 100u
+ 1067.5p 100u  1125p 100u  1130p 100u  1187.5p 100u
+ 1192.5p 25u  1250p 25u  1255p 100u  1312.5p 100u
+ 1317.5p 25u  1375p 25u  1380p 25u  1437.5p 25u
+ 1442.5p 100u  1500p 100u )

* channel
Xlink   laser  power  0     vcsel_fibre
Xpd     power  pad    agg1  agg2  0    pd_package

* front end with the slicer bank load
Xfe     pad    data   ref   vb    vdd  0  frontend
Cload   data   0      {20f*cscale}

.control
tran 0.5p 1.6n

* means over the 16 bits, delayed by the chain
meas tran pad_avg    avg v(pad)         from=0.55n to=1.55n
meas tran tia_avg    avg v(xfe.tia_out) from=0.55n to=1.55n
meas tran vb_avg     avg v(vb)          from=0.55n to=1.55n
meas tran data_avg   avg v(data)        from=0.55n to=1.55n
meas tran ref_avg    avg v(ref)         from=0.55n to=1.55n
meas tran data_max   max v(data)        from=0.55n to=1.6n
meas tran data_min   min v(data)        from=0.55n to=1.6n
meas tran tia_max    max v(xfe.tia_out) from=0.55n to=1.6n
meas tran tia_min    min v(xfe.tia_out) from=0.55n to=1.6n

* levels and swing in mV
let pad_mv     = pad_avg*1e3
let tia_out_mv = tia_avg*1e3
let vb_mv      = vb_avg*1e3
let data_mv    = data_avg*1e3
let ref_mv     = ref_avg*1e3
let data_pp_mv = (data_max - data_min)*1e3
let tia_pp_mv  = (tia_max - tia_min)*1e3
print pad_mv tia_out_mv vb_mv data_mv ref_mv
print data_pp_mv tia_pp_mv
.endc
.end
