* Fixture for passives.spice: parameters ru_l (unit length), cu_w, cu_l (MiM cell).
* XRU: unit resistance (DC).  XRS: the same unit with both ends at AC ground and
* its substrate terminal driven, for its capacitance to the substrate.
VRU ra 0 1
XRU ra 0 0 sky130_fd_pr__res_high_po_1p41 L={ru_l}
VRS rs 0 dc 0 ac 1
XRS 0 0 rs sky130_fd_pr__res_high_po_1p41 L={ru_l}
VCU ca 0 dc 0 ac 1
XCU ca 0 sky130_fd_pr__cap_mim_m3_1 W={cu_w} L={cu_l}
