* a current source into a capacitor behind two coupling capacitors: no DC solution
I1 0 n1 1
C1 n1 0 1n
C2 n1 p1 1p
C3 n1 p2 1p
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50
