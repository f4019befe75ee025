.subckt integrator_cap top bottom
* c0 is the capm top plate and c1 the met3 bottom plate, the order in which Magic extracts them
* four units in a column, since the kit's generator draws a MIM of 30 um at most;
* 15.3 um a side gives 1.91 pF, and the 86 fF of met3 to met4 overlap that the drawn
* plates add brings the extracted capacitor to 2.00 pF at the nominal corner
xmim1 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xmim2 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xmim3 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
xmim4 top bottom sky130_fd_pr__cap_mim_m3_1 w=15.3 l=15.3
.ends
