* bx_tap: well and substrate tie (bx336 library). An ntap (Activ in NWell, no pSD) on VDD and a
* ptap (Activ under pSD) on VSS; neither is a device for LVS, so the schematic holds no element.
.subckt bx_tap VDD VSS
.ends bx_tap
