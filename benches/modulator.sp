CATRAC whole modulator with the sensor model, DC input at half scale
* 0.2428 g gives the model's own C1 - C2 of about +0.25 pF, half of the +-0.5 pF range.
.param vdd=1.8
.param accel=0.2428 range_code=0
.include $ROOT/benches/dc_record.spice
.end
