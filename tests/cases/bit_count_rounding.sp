Bit count on the known stream with a step limit whose point count rounds the mean times the length below 8
vvdd vdd_pin 0 1.8
* DSTB rises at 0.5 us + 4k us and DOUT changes at 2.5 us + 4k us, except that the fourth
* bit falls at 12.7 us, while DSTB is high, so that a count on the falling edges differs.
vdstb dstb_pin 0 pulse(0 1.8 0.5u 2n 2n 0.5u 4u)
vdout dout_pin 0 pwl(0 1.8 2.5u 1.8 2.502u 1.8 6.5u 1.8 6.502u 0 10.5u 0 10.502u 1.8 12.7u 1.8
+ 12.702u 0 18.5u 0 18.502u 0 22.5u 0 22.502u 1.8 26.5u 1.8 26.502u 1.8 40u 1.8)
.control
set record_start = 0.25e-6
set record_stop = 32.25e-6
set record_bits = 8
tran 18n 40u
.endc
.include $ROOT/benches/bit_count.spice
.end
