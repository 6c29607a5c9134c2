* dfe_half: summer, data and error slicers with their thresholds
.subckt dfe_half inp inn d1p d1n ih1p ih1n ih2p ih2n clk refd0 refd1 refd2 refd3 refd4 refd5 refd6 refd7 refe0 refe1 refe2 refe3 refe4 refe5 refe6 refe7 ib_sum ib_refd ib_refe q qb e eb sump sumn vdd vss
Xsum inp inn d1p d1n q qb ih1p ih1n ih2p ih2n sump sumn ib_sum vdd vss dfe_summer
Xrefd refd0 refd1 refd2 refd3 refd4 refd5 refd6 refd7 rdp rdn ib_refd vdd vss ref_dac
Xrefe refe0 refe1 refe2 refe3 refe4 refe5 refe6 refe7 rep ren ib_refe vdd vss ref_dac
Xdata sump sumn rdp rdn clk q qb vdd vss slicer
* the error slicer drives only the deserializer, so its qb falls as fast as its q
Xerr sump sumn rep ren clk e eb vdd vss slicer clear_qb_fins=24

* summer output to the data and error slicers beside it, 2 um across and 3 um each way along the column, 8 um
* at the 0.2 fF/um of the lane's floorplan sketch
Cl_sump sump vss {1.6*1f*wire_scale*cap_scale}
Cl_sumn sumn vss {1.6*1f*wire_scale*cap_scale}
.ends dfe_half
