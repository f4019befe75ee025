.subckt integrator_cap top bottom
* c0 is the capm top plate and c1 the met3 bottom plate, the order in which Magic extracts them
* 31.47 um square, less the kit's 0.04 um edge bias, gives 2.00 pF with the perimeter term at the nominal corner
xmim top bottom sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
.ends
