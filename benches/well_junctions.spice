* well junctions of the drawn core beyond its extraction
* The kit's junction of each drawn p-well to its deep n-well, less the
* overlap capacitance that Magic extracts for the same well. Areas,
* perimeters and overlaps are those that make layout-report prints; update
* them with the drawing. Only make junction-effect adds these lines, to a
* copy of a signed-off run.
dwell_src pad_src pad_vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=264.1 pj=70.8
cwell_src pad_src pad_vdd -31.7f
dwell_x xlna.xcore.x pad_vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=985.3 pj=237.0
cwell_x xlna.xcore.x pad_vdd -118.2f
