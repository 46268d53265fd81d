* AC transfer of the amplifier as B and as G, and their input admittances (capacitance and
* conductance: the replica VCR in series with each input makes it lossy). One file per level of
* the amplitude control, loop_ac_<level>: a current of that level drawn from each cell's AGC pin
* stands for the detectors' excess in the oscillator. Level 0 is the cell at rest (start-up); in
* the running oscillator the control holds the loop gain at one, which moves the amplifier's
* operating point and so its phase.
.control
op
let vob = v(ob)
let vrb = v(rb)
echo "RES vout=$&vob vref=$&vrb"
set wr_singlescale
set wr_vecnames
foreach lev 0 $agc_levels
  alter iagb dc = $lev
  alter iagg dc = $lev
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
  wrdata loop_ac_$lev hbr hbi hgr hgi cinb cing ginb ging
end
echo "RES file=loop_ac_0"
.endc
