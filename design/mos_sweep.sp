mos gm/id and ft of sg13_lv at the stage lengths
.include corner.inc

* devices of four 2 um fingers, drain 0.5 V from the source, source on the bulk
vdn13 dn13 0 0.5
vgn13 gn13 0 0.6
xn13 dn13 gn13 0 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
vdn20 dn20 0 0.5
vgn20 gn20 0 0.6
xn20 dn20 gn20 0 0 sg13_lv_nmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* pmos sources are reversed, so that every sweep runs over positive values
vdp13 0 dp13 0.5
vgp13 0 gp13 0.6
xp13 dp13 gp13 0 0 sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
vdp20 0 dp20 0.5
vgp20 0 gp20 0.6
xp20 dp20 gp20 0 0 sg13_lv_pmos w=8u l=0.2u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

.control
foreach device n13 n20 p13 p20
  dc vg$device 0.2 1.2 5m
  let id = -i(vd$device)
  let gmid = deriv(id) / id
  let vgs_sweep = abs(v(g$device))
  let last = length(gmid) - 1
  set sweep = $curplot

  foreach target 6 8 10 12 14 16 18
    * search down from strong inversion, where gm/id falls steadily with vgs
    setplot $sweep
    let k = last
    while (gmid[k] < $target) & (k > 1)
      let k = k - 1
    end
    let share = ($target - gmid[k]) / (gmid[k + 1] - gmid[k])
    let vgs = vgs_sweep[k] + share * (vgs_sweep[k + 1] - vgs_sweep[k])
    let current = id[k] + share * (id[k + 1] - id[k])
    set vgs = "$&vgs"
    set density = "$&current"

    * gm and cgg with ac on the gate, gds with ac on the drain
    alter vg$device dc = $vgs
    alter vg$device ac = 1
    alter vd$device ac = 0
    ac lin 1 100meg 100meg
    let gm = -real(i(vd$device))
    let cgg = abs(imag(i(vg$device))) / (2 * pi * 100e6)
    set gm = "$&gm"
    set cgg = "$&cgg"
    destroy $curplot
    alter vg$device ac = 0
    alter vd$device ac = 1
    ac lin 1 100meg 100meg
    let gds = -real(i(vd$device))
    let ft_ghz = $gm / (2 * pi * $cgg) / 1e9
    let density_ua_um = $density / 8e-6
    let gain = $gm / gds
    echo "{$device}_gmid{$target}_vgs = $vgs"
    echo "{$device}_gmid{$target}_ua_per_um = $&density_ua_um"
    echo "{$device}_gmid{$target}_ft_ghz = $&ft_ghz"
    echo "{$device}_gmid{$target}_gm_over_gds = $&gain"
    alter vd$device ac = 0
    destroy $curplot
  end
  destroy $sweep
end
.endc
.end
