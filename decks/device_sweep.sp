* luprox device sweep of {{device}} at {{label}}
{{header}}
.options reltol=1e-6 vntol=1e-9 abstol=1e-18

* X1 is driven at the gate and X2 at the drain, so each AC run gives both columns of Y
{{gate_driven}}
{{drain_driven}}
Vd1 d1 0 dc 0 ac 0
Vg1 g1 0 dc 0 ac 1
Vb1 b1 0 dc 0 ac 0
Vd2 d2 0 dc 0 ac 1
Vg2 g2 0 dc 0 ac 0
Vb2 b2 0 dc 0 ac 0

.control
set appendwrite
set wr_singlescale

* Id, one gate sweep per drain and body bias
foreach vb {{vbs}}
  alter vb1 dc = {{body_sign}}$vb
  foreach vd {{vds}}
    alter vd1 dc = {{sign}}$vd
    dc vg1 {{vgs_sweep}}
    wrdata id.txt v(g1) v(d1) v(b1) i(vd1)
    destroy all
  end
end

* gm and gds
foreach vb {{vbs}}
  alter vb1 dc = {{body_sign}}$vb
  alter vb2 dc = {{body_sign}}$vb
  foreach vg {{vgs}}
    alter vg1 dc = {{sign}}$vg
    alter vg2 dc = {{sign}}$vg
    foreach vd {{vds}}
      alter vd1 dc = {{sign}}$vd
      alter vd2 dc = {{sign}}$vd
      ac lin 1 {{frequency}} {{frequency}}
      wrdata y.txt i(vd1) i(vd2)
      destroy all
    end
  end
end

* Cg, gate sweeps at zero body bias
alter vb1 dc = 0
foreach vd {{cg_vds}}
  alter vd1 dc = {{sign}}$vd
  foreach vg {{vgs}}
    alter vg1 dc = {{sign}}$vg
    ac lin 1 {{frequency}} {{frequency}}
    wrdata cg.txt i(vg1)
    destroy all
  end
end

* Cd, drain sweeps at zero body bias
alter vb2 dc = 0
foreach vg {{cd_vgs}}
  alter vg2 dc = {{sign}}$vg
  foreach vd {{cd_vds}}
    alter vd2 dc = {{sign}}$vd
    ac lin 1 {{frequency}} {{frequency}}
    wrdata cd.txt i(vd2)
    destroy all
  end
end
.endc
.end
