* Wire estimates of gralux_core, kept apart from it because LVS refuses ideal elements in a drawn
* cell. The replica input rin is inside the core, so its 6 fF estimate is dropped.
.subckt gralux_core_wires vss pd tia ref vsink
cwpd pd vss 12f
cwtia tia vss 8f
cwref ref vss 8f
cwsink vsink vss 5f
.ends gralux_core_wires
