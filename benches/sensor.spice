* Bulk-machined MEMS accelerometer: proof mass on a spring between two stators,
* parallel-plate gaps with electrostatic force, and the interconnect to our pins.
* acc is the external acceleration in g (volts); dcap reads the model's own C1 - C2 in pF.
* The mechanics is its force-voltage analogue scaled by 1e6 (1 V is 1 uN): the loop
* current is the velocity in m/s and the spring capacitor holds 1e6 k x, so the
* operating point starts the mass at its static displacement.

.subckt sensor exc inp inn acc dcap vss
+ params: c0=18.92p gap=3.5u stiffness=125.2 mass=1.198u damping=14.2m wirep=10p wiren=10.5p

* MECHANICS
bforce force vss v={1e6*(mass*9.80665*v(acc,vss)
+ + 0.5*c0*gap*v(exc,inp)**2/(gap-v(spring,vss)/(1e6*stiffness))**2
+ - 0.5*c0*gap*v(exc,inn)**2/(gap+v(spring,vss)/(1e6*stiffness))**2)}
lmass force moving {1e6*mass}
vvelocity moving damped 0
rdamp damped spring {1e6*damping}
cspring spring vss {1/(1e6*stiffness)}

* GAP CAPACITORS
* d(CV)/dt without ddt(): a fixed C0 carries C0 dV/dt, which the sources scale by
* (C - C0)/C0, and the motional part V dC/dx v comes from the loop current. ddt()
* of a B source lost about 10% of the charge of a 1.5 V step here.
cgap1 exc sense1 {c0}
vsense1 sense1 inp 0
cgap2 exc sense2 {c0}
vsense2 sense2 inn 0
bgap1 exc inp i={i(vsense1)*v(spring,vss)/(1e6*stiffness*gap-v(spring,vss))
+ + v(exc,inp)*c0*gap/(gap-v(spring,vss)/(1e6*stiffness))**2*i(vvelocity)}
bgap2 exc inn i={-i(vsense2)*v(spring,vss)/(1e6*stiffness*gap+v(spring,vss))
+ - v(exc,inn)*c0*gap/(gap+v(spring,vss)/(1e6*stiffness))**2*i(vvelocity)}
bdcap dcap vss v={1e12*c0*gap*(1/(gap-v(spring,vss)/(1e6*stiffness)) - 1/(gap+v(spring,vss)/(1e6*stiffness)))}

* INTERCONNECT
cwirep inp vss {wirep}
cwiren inn vss {wiren}
.ends sensor
