* transconductance amplifier, s-parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
Rin in 0 60
G1 out 0 in 0 -0.1
Rout out 0 {rout}
Rfb in out {rfb}
.param rout=150 rfb=1e15
.option reltol=1e-4 method=gear
.control
set num_threads=1
sp lin 18 1e9 120e9
* wrs2p in ngspice-45 writes nothing unless the Rbase vector exists
let Rbase = 50
wrs2p amp_stable.s2p
alterparam rout=-450
reset
sp lin 18 1e9 120e9
let Rbase = 50
wrs2p amp_unstable.s2p
alterparam rout=150
alterparam rfb=2000
reset
sp lin 18 1e9 120e9
let Rbase = 50
wrs2p amp_feedback.s2p
.endc
.end
