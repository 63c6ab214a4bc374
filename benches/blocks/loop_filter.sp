loop filter impedance
* ==============================================================================
* loop_filter.sp   impedance of the loop filter on vtune
* ==============================================================================

.include corner.spice
.include circuits/loop_filter.spice

* ------------------------------------------------------------------------------
* Test source
* ------------------------------------------------------------------------------

Vtest  vtune  0  dc 0.575  ac 1
Xdut   vtune  0  loop_filter

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------

.control
set num_threads=1
ac dec 40 1k 1g
let y = -i(Vtest)
let z = 1 / y
let zphase = 180 / pi * cph(z)
let c_total = imag(y) / (2 * pi * frequency)
let conductance = real(y)

meas ac c_total_lo  find c_total      at=1k
meas ac c2_hi       find c_total      at=100meg
meas ac g_hi        find conductance  at=100meg
meas ac phase_max   max  zphase       from=10k to=100meg

if c_total_lo > 0 and g_hi > 0
  let r_kohm = 1 / g_hi / 1e3
  let c2_pf = c2_hi * 1e12
  let c1_pf = (c_total_lo - c2_hi) * 1e12
  let fzero_khz = 1e6 / (2 * pi * r_kohm * c1_pf)
  let fpole_mhz = 1e3 / (2 * pi * r_kohm * c1_pf * c2_pf / (c1_pf + c2_pf))
  echo "r_kohm = $&r_kohm"
  echo "c1_pf = $&c1_pf"
  echo "c2_pf = $&c2_pf"
  echo "fzero_khz = $&fzero_khz"
  echo "fpole_mhz = $&fpole_mhz"
  echo "phase_max_deg = $&phase_max"
end
.endc
.end
