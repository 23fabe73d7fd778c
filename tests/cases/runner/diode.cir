* a diode whose small-signal resistance follows its DC bias, between two ports
VB bias 0 dc 0.5
RB bias n1 1k
D1 n1 0 dsmall
.model dsmall d is=1e-14
C1 n1 p1 10p
C2 n1 p2 10p
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50
