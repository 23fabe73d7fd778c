* an instance of a subcircuit that no file defines
X1 p1 p2 nocell
VP1 p1 0 dc 0 ac 1 portnum 1 z0 50
VP2 p2 0 dc 0 ac 1 portnum 2 z0 50
