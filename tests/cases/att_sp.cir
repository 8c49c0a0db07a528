* attenuator with series capacitor, s-parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50
R1 in a 20
R2 a 0 100
C1 a out 100f
.option reltol=1e-4 method=gear
.control
set num_threads=1
sp lin 18 1e9 120e9
* wrs2p in ngspice-45 writes nothing unless the Rbase vector exists
let Rbase = 50
wrs2p att.s2p
.endc
.end
