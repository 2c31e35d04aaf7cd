* ------------------------------------------------------------------------------
* slicer_sg.sp
* HBT master-slave CML latch with output followers
* ------------------------------------------------------------------------------

.subckt slicer_sg inp inn ck ckb outp outn vcc vss

* master tracks on ck
* Single-emitter devices at about 0.85 mA each, near the kit's peak fT;
* doubled emitters were 8 ps slower at ss.
XQmtp  mn    inp  mt    vss npn13G2 Nx=1
XQmtn  mp    inn  mt    vss npn13G2 Nx=1

* master regenerates on ckb
XQmrp  mn    mp   mr    vss npn13G2 Nx=1
XQmrn  mp    mn   mr    vss npn13G2 Nx=1

* master kickback into the inputs
* Each collector swing reaches the opposite input through an equal
* base-collector junction, so the last decision leaves no charge on the
* AC-coupled inputs.
XQdmp  mp    inp  inp   vss npn13G2 Nx=1
XQdmn  mn    inn  inn   vss npn13G2 Nx=1

* master clock pair and tail
* The tail takes some 1.7 mA from the clock's high level less a base-emitter
* drop, and the 0.24 kOhm loads give about 0.4 V of swing, enough to steer the
* slave's pair fully.
XQmct  mt    ck   mtail vss npn13G2 Nx=1
XQmcr  mr    ckb  mtail vss npn13G2 Nx=1
XRmt   mtail vss  vss   rppd w=1u l=0.9u
XRmlp  vcc   mp   vss   rppd w=1u l=0.65u
XRmln  vcc   mn   vss   rppd w=1u l=0.65u

* slave tracks the master on ckb
XQstp  sn    mp   st    vss npn13G2 Nx=1
XQstn  sp    mn   st    vss npn13G2 Nx=1

* slave holds on ck
XQsrp  sn    sp   sr    vss npn13G2 Nx=1
XQsrn  sp    sn   sr    vss npn13G2 Nx=1

* slave kickback into the master
* Without these the slave's collectors, turning as it starts to track, pushed
* the master 20 mV towards the last decision at the start of regeneration.
XQdsp  sp    mp   mp    vss npn13G2 Nx=1
XQdsn  sn    mn   mn    vss npn13G2 Nx=1

* slave clock pair and tail
* The 0.3 kOhm loads give about 0.5 V, which keeps 0.47 V at ss_cold against the
* 0.3 V that the outputs need.
XQsct  st    ckb  stail vss npn13G2 Nx=1
XQscr  sr    ck   stail vss npn13G2 Nx=1
XRst   stail vss  vss   rppd w=1u l=0.9u
XRslp  vcc   sp   vss   rppd w=1u l=0.9u
XRsln  vcc   sn   vss   rppd w=1u l=0.9u

* output followers
* About 1 mA each; at half that the schematic decided 1.6 ps later at ss.
XQfp   vcc   sp   outp  vss npn13G2 Nx=1
XQfn   vcc   sn   outn  vss npn13G2 Nx=1
XRfp   outp  vss  vss   rppd w=1u l=5u
XRfn   outn  vss  vss   rppd w=1u l=5u

.ends slicer_sg
