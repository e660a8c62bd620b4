active two-port for the scikit-rf cross-check: a transconductor with shunt feedback and parasitics
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
Cin p1 0 0.4p
Rf p1 p2 300
Cf p1 p2 30f
G1 p2 0 p1 0 0.08
Rout p2 0 200
Lout p2 0 8n
.control
sp dec 20 1e7 2e10
let Rbase = 50
wrs2p active_twoport.s2p
.endc
.end
