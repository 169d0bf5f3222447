* Node shunt

* A 1 TOhm shunt on every node gives the start-up's high-impedance nodes a DC path. Without
* it, gmin stepping folded near 35 nS and the supply, loop, startup, top and trim benches lost
* their operating points at the slow corner. The current bench reaches its operating point
* without it and lost it with it, so it leaves this file out.
.option rshunt=1e12
