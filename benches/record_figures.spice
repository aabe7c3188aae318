* Figures of a DC record, after bit_count.spice: the raw bitstream mean and the mean
* corrected for the change of the first integrator's state over the counted bits.
* A deck that includes this sets record_fs_pf and record_cint1_pf and saves v1.
*
* The bit counted at a DSTB edge t answered the DAC1 step in P2 of the cycle that
* ends at t, so v1 is read in the middle of P4, 4.5 us before the first counted edge
* and 0.5 us before the last one. Over those N cycles Cint1 took N Vs dC less the
* DAC charge, and v1 falls when the input is above the DAC's mean. Cint1 is taken at
* its nominal size, so the correction is off by the MIM corner, +15% or -13% of it.
.control
if count_edges eq $record_bits
  let record_edge = count_rise * count_inside
  let record_first = vecmin(record_edge * count_time + (1 - record_edge))
  let record_last = vecmax(record_edge * count_time)
  let record_v1 = v(xcatrac.v1p) - v(xcatrac.v1n)
  let record_before = record_first - 4.5e-6
  let record_after = record_last - 0.5e-6
  meas tran v1_before find record_v1 at=$&record_before
  meas tran v1_after find record_v1 at=$&record_after
  let record_vs = 1.5
  let output_pf = $record_fs_pf * (2 * bitstream_density - 1)
  let correction_pf = -$record_cint1_pf * (v1_after - v1_before) / ($record_bits * record_vs)
  let corrected_pf = output_pf + correction_pf
  let v1_change_mv = 1000 * (v1_after - v1_before)
  echo "output_pf = $&output_pf"
  echo "v1_change_mv = $&v1_change_mv"
  echo "corrected_pf = $&corrected_pf"
end
.endc
