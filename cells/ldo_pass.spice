* ldo_pass: pass device, clamped sense replica and feedback divider

.subckt ldo_pass VDD VSS GATE VOUT VFB ISENSE

* pass device
* Every unit has 22 fingers of 5 um like the sense finger XMS, which gives the 1:264 ratio.
* At 5 mA the gm is 25 mS at fast and 28 mS at typical. The output pole reaches 4.4 MHz
* with each corner's load capacitance, and 3.96 MHz at fast with exactly 1 nF.
XMP1  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; 1.32 mm in all sets the 5 mA output pole
XMP2  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP3  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP4  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP5  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP6  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP7  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP8  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP9  VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP10 VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP11 VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units
XMP12 VOUT GATE VDD VDD sg13_hv_pmos w=110u l=0.5u ng=22   ; one of twelve equal units

* sense replica
XMS SENSE GATE VDD VDD sg13_hv_pmos w=5u l=0.5u ng=1       ; one finger of 264, 19 uA at 5 mA
XRCLAMP SENSE ISENSE VSS rppd w=1u l=155u                  ; 40 kOhm caps ISENSE at 37 to 67 uA with the gate at 0.5 V

* feedback divider
XRD1 VOUT DIVTOP VSS rppd w=2u l=23u                       ; four equal 3 kOhm units, 100 uA minimum load
XRD2 DIVTOP VFB VSS rppd w=2u l=23u                        ; matched unit above VFB
XRD3 VFB DIVBOT VSS rppd w=2u l=23u                        ; matched unit below VFB
XRD4 DIVBOT VSS VSS rppd w=2u l=23u                        ; matched unit

* estimated wire loads
CW1 GATE VSS 100f                                          ; runs across the twelve pass units
CW2 SENSE VSS 5f
CW3 VFB VSS 10f
CW4 DIVTOP VSS 5f
CW5 DIVBOT VSS 5f
.ends ldo_pass
