* skew_core_schematic.spice    a schematic skew_core header for the search deck test
.subckt skew_core ap an bp bn flip qp qn ib2 ib3 ib4 ib5 ib6 ib7 pd vdda vssa
xlat dp dn clkp clkn qp qn ib7 pd vdda vssa cml_latch
.ends skew_core
