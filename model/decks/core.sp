* Core at forced branch currents
.include @HEADER@
.include @CELLS@

* equal currents into both sides, taps open
ia 0 a dc 1u
ib 0 b dc 1u
xcore a b ta tb 0 bandgap_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The 10 nA point keeps both pnp off, so it reads the R2 dividers alone.
foreach current 10n 1.5u 2u 2.5u 3u 4u
  alter ia dc=$current
  alter ib dc=$current
  dc temp -40 85 5
  wrdata core_$current v(a) v(b) v(ta) v(tb)
end
.endc
.end
