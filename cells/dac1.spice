* Two-range feedback DAC of the front end: four 0.25 pF units a side.
* Side P sits on VREFP while h is high and on VREFN while l is high; side N is the
* other way round. Units 2 to 4 follow hw and lw, which the logic holds high in the
* narrow range, so their bottom plates rest on VREFN and never switch.

.subckt dac1 sp sn h l hw lw vrefp vrefn vdd vss

* SIDE P
xunit_p1 sp l vrefp vrefn vdd vss dac_unit
xunit_p2 sp lw vrefp vrefn vdd vss dac_unit
xunit_p3 sp lw vrefp vrefn vdd vss dac_unit
xunit_p4 sp lw vrefp vrefn vdd vss dac_unit

* SIDE N
xunit_n1 sn h vrefp vrefn vdd vss dac_unit
xunit_n2 sn hw vrefp vrefn vdd vss dac_unit
xunit_n3 sn hw vrefp vrefn vdd vss dac_unit
xunit_n4 sn hw vrefp vrefn vdd vss dac_unit
.ends dac1
