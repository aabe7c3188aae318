* Analog switch and the local inverter that makes its complement.

.subckt tgate a b on onb vdd vss params: wn=1 copies=1
* PMOS twice the NMOS width for a flat on-resistance around VCM; wide switches are
* parallel copies, each within the kit's width bins
xn a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={copies} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a onb b vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)} m={copies}
.ends tgate

.subckt inverter in out vdd vss params: wn=0.5
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends inverter

.subckt tgate_well a b on onb vdd vss params: wn=1 copies=1 ratio=4
* PMOS in its own n-well tied to b: without body effect it turns on near 0.9 V at the
* slow corner, where a PMOS on the vdd well leaves both devices near threshold. While
* the switch is off, a held above b forward-biases the PMOS drain junction on a, which
* conducts at 105 C.
xn a on b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 m={copies} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a onb b b sky130_fd_pr__pfet_01v8 w={ratio*wn} l=0.15 m={copies} ad={0.29*ratio*wn} as={0.29*ratio*wn} pd={2*(ratio*wn+0.29)} ps={2*(ratio*wn+0.29)}
.ends tgate_well
