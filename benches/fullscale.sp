CATRAC whole modulator at 0.9 of the specified full scale
* 0.4371 g gives the model's own C1 - C2 of about +0.45 pF, 0.9 of the specified
* +-0.5 pF range. Full scale is 2 Cdac1, which is MIM, so at the fast corner the real
* full scale is about 11% smaller and this input lies above it.
.param vdd=1.8
.param accel=0.4371 range_code=0
.include $ROOT/benches/dc_record.spice
.end
