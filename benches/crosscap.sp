Large-signal capacitance of cross_pair against the differential amplitude
* cross_pair is a leaf of the drawn core, so its schematic is included here
.include ../build/core/cross_pair.spice
.param vdd=1.2 iref=50u amplitude=0.1 frequency=2.5e9

* tank nodes driven around vdd, as behind the coil
vp p 0 dc {vdd} sin({vdd} {amplitude/2} {frequency})
vn n 0 dc {vdd} sin({vdd} {-amplitude/2} {frequency})

* tail reference: the mirror input unit of the bias cell
xdut p n nbias 0 cross_pair
xmirror nbias nbias 0 0 sg13_lv_nmos w=1u l=0.18u ng=1 m=1
ireference 0 nbias {iref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(p) v(n) i(vp) i(vn)
foreach peak 0.05 0.2 0.4 0.6 0.8 1.0
  alterparam amplitude = $peak
  reset
  tran 1p 4n 2n 1p
  let vdiff = v(p) - v(n)
  let idiff = (i(vn) - i(vp)) / 2
  set file = crosscap_{$peak}.dat
  wrdata $file vdiff idiff
end
.endc
.end
