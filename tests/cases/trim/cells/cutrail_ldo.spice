* Test stand-in for the trim bench, not the product: VOUT is twice VREF with line and load terms.

.subckt cutrail_ldo VDD VSS VOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN
XBGR VDD VSS vref TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 bgr

* 0.2% a volt of line, 1 ohm of output resistance
BOUT drive VSS V = 2 * v(vref) * (1 + 0.002 * (v(VDD) - 3.3))
ROUT drive VOUT 1

* EN is only loaded, as the buffer's input would be
REN EN VSS 1g
.ends cutrail_ldo
