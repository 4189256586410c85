* ldo_pass: pass device, clamped sense replica and feedback divider

.subckt ldo_pass VDD VSS GATE VOUT VFB ISENSE

* pass device
* Twelve instances of 22 fingers, 1.32 mm in all. At 5 mA its gm is 25 mS at fast and
* 28 mS at typical, which puts the output pole at 4.4 MHz or more with each corner's
* load capacitance (3.95 MHz at fast with exactly 1 nF).
XMP1  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP2  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP3  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP4  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP5  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP6  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP7  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP8  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP9  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP10 VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP11 VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22
XMP12 VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22

* sense replica
XMS SENSE GATE VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1       ; one finger of 264, 19 uA at 5 mA
XRCLAMP SENSE ISENSE VSS rppd w=1u l=155u                  ; 40 kOhm, limits ISENSE to about 50 to 70 uA

* feedback divider
XRD1 VOUT DIVTOP VSS rppd w=2u l=46u                       ; four equal 6 kOhm units, 50 uA minimum load
XRD2 DIVTOP VFB VSS rppd w=2u l=46u
XRD3 VFB DIVBOT VSS rppd w=2u l=46u
XRD4 DIVBOT VSS VSS rppd w=2u l=46u

* estimated wire loads
CW1 GATE VSS 100f
CW2 SENSE VSS 5f
CW3 VFB VSS 10f
CW4 DIVTOP VSS 5f
CW5 DIVBOT VSS 5f
.ends ldo_pass
