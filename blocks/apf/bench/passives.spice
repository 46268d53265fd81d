* Unit passives at the corner: one res_high_po_1p41 unit of the block's length
* and the block's MiM cell, measured alone (DC resistance, capacitance at 1 MHz).
.control
op
let ru = -1/i(vru)
echo "RES runit=$&ru"
ac lin 1 1e6 1e6
let cu = abs(imag(i(vcu)))/(2*pi*1e6)
echo "RES cunit=$&cu"
.endc
