* Test stand-in for the trim bench, not the product: the parameters that the trim deck alters.
.param vdd=3.3 nodeset_temp=27 nodeset_load=0
