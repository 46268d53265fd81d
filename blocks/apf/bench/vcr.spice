* Large-signal conductance of the VCR: drain current with Vds = +-dv split around vcm, per VC
* (the weak-inversion sinh growth and the threshold's fall with |Vds|, which a small-signal
* gds at Vds = 0 does not show).
.control
foreach v $vcs
  alter vvc dc=$v
  foreach dv $vcr_dv
    let hi = $vcm_v + $dv/2
    let lo = $vcm_v - $dv/2
    alter vvd dc=hi
    alter vvs dc=lo
    op
    let ivcr = -i(vvd)
    echo "RES vc=$v dv=$dv ivcr=$&ivcr"
  end
end
.endc
