* AC transfer of the amplifier as B and as G, and their input admittances (capacitance and
* conductance: the replica VCR in series with each input makes it lossy).
.control
op
let vob = v(ob)
let vrb = v(rb)
echo "RES vout=$&vob vref=$&vrb"
set wr_singlescale
set wr_vecnames
ac dec $ppd $fstart $fstop
let hb = v(ob)/v(ib)
let hg = v(og)/v(ig)
let hbr = real(hb)
let hbi = imag(hb)
let hgr = real(hg)
let hgi = imag(hg)
let cinb = -imag(i(vb))/(2*pi*real(frequency))
let cing = -imag(i(vg))/(2*pi*real(frequency))
let ginb = -real(i(vb))
let ging = -real(i(vg))
wrdata loop_ac hbr hbi hgr hgi cinb cing ginb ging
echo "RES file=loop_ac"
.endc
