# Gate strap of the trim switches too close to their active area

The first DRC run of the drawn core failed Gat.d (GatPoly space to Activ, 0.07 um) and Cnt.f (a contact on Activ to GatPoly, 0.11 um) once at each of the five trim switches. The nmosHV PCell draws no gate contact, and we joined the two fingers of each switch with a poly strap that began at the top edge of the active area. Between the fingers the strap therefore ran along the active area and beside the drain's contacts. The strap now begins where the PCell's gates end, 0.18 um above the active area, and the core is clean in DRC.
