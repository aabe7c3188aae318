* TRIM[3:0] at the levels of vdd from code (0 to 15). An instance passes the deck's
* parameter trim_code, which a search may change with alterparam.
.subckt trim_levels bit3 bit2 bit1 bit0 code=0
vbit3 bit3 0 {vdd*floor(code/8)}
vbit2 bit2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit1 bit1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit0 bit0 0 {vdd*(code-2*floor(code/2))}
.ends trim_levels
