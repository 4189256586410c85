* Test stand-in for the bandgap bench, not the product: the parameters that the deck alters and reads.
.param vdd=3.3 nodeset_temp=27 nodeset_gp=2.4 nodeset_gc=2.2
