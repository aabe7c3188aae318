* Feedback DAC of the second integrator: one 83 fF unit a side on int2's
* sampling right plates, with the polarity of DAC1.

.subckt dac2 rp rn h l vrefp vrefn vdd vss
xunit_p rp l vrefp vrefn vdd vss dac_unit side=6.29
xunit_n rn h vrefp vrefn vdd vss dac_unit side=6.29
.ends dac2
