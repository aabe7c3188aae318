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
rdamp moving spring {1e6*damping}
cspring spring vss {1/(1e6*stiffness)}

* GAP CAPACITORS
* A fixed C0 carries the fast excitation edges; the sources carry only the charge that
* the displacement adds, which keeps ngspice's time step control out of trouble.
cgap1 exc inp {c0}
cgap2 exc inn {c0}
bgap1 exc inp i={ddt(c0*v(spring,vss)/(1e6*stiffness*gap-v(spring,vss))*v(exc,inp))}
bgap2 exc inn i={ddt(-c0*v(spring,vss)/(1e6*stiffness*gap+v(spring,vss))*v(exc,inn))}
bdcap dcap vss v={1e12*c0*gap*(1/(gap-v(spring,vss)/(1e6*stiffness)) - 1/(gap+v(spring,vss)/(1e6*stiffness)))}

* INTERCONNECT
cwirep inp vss {wirep}
cwiren inn vss {wiren}
.ends sensor
