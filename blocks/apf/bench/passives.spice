* Unit passives at the corner: one res_high_po_1p41 unit of the block's length
* (DC resistance, capacitance to the substrate) and the block's MiM cell, alone.
.control
op
let ru = -1/i(vru)
echo "RES runit=$&ru"
ac lin 1 1e6 1e6
let cu = abs(imag(i(vcu)))/(2*pi*1e6)
let cru = abs(imag(i(vrs)))/(2*pi*1e6)
echo "RES cunit=$&cu crunit=$&cru"
.endc
