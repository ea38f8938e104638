lc tank held by a cubic conductance, for the impulse sensitivity check
* 10 pF and 1 nH ring at 1.592 GHz; the cubic term holds the amplitude at 1 V with 4 mS of net gain
.param cap=10p ind=1n
ctank tank 0 {cap}
ltank tank 0 {ind}
rloss tank 0 2k
bgain 0 tank i = 4.5m*v(tank) - 5.333m*v(tank)*v(tank)*v(tank)
.ic v(tank)=1
