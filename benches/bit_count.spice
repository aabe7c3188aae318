* Counts the bitstream of a transient run: DOUT at every rising edge of DSTB between
* the variables record_start and record_stop, which must lie away from any DSTB edge.
* The window must hold exactly record_bits edges, or no density is printed. Include
* this after the deck's own control section.
.control
let count_points = length(time)
let count_last = count_points - 1
let count_before = count_points - 2
let count_half = 0.5 * v(vdd_pin)
let count_high = v(dstb_pin) gt count_half
let count_one = v(dout_pin) gt count_half

* a rising edge is a point where DSTB is high and the point before it was not
let count_rise = count_high[1,$&count_last] gt count_high[0,$&count_before]
let count_time = time[1,$&count_last]
let count_inside = (count_time gt $record_start) * (count_time lt $record_stop)
* a mean times the length can land a rounding step below the whole count, so it is
* rounded back
let count_edges = floor(mean(count_rise * count_inside) * length(count_rise) + 0.5)
let count_ones = floor(mean(count_rise * count_inside * count_one[1,$&count_last]) * length(count_rise) + 0.5)

if count_edges ne $record_bits
  echo "bit_count: $&count_edges DSTB edges between $record_start and $record_stop s, not $record_bits"
else
  let bitstream_density = count_ones / count_edges
  echo "bits_counted = $&count_edges"
  echo "ones_counted = $&count_ones"
  echo "bitstream_density = $&bitstream_density"
end
.endc
