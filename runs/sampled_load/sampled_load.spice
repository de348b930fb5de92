Sampled 1 pF load on a diode-connected npn13G2
*==============================================================================
* sampled_load.spice
* VBE recovery into a reset, switched 1 pF load
*==============================================================================

.lib cornerHBT.lib hbt_typ
.temp 35

* Gear integration is used because the 100 ps switch time constant makes the
* trapezoidal rule ring by about 60 uV at the 5 ns step.
.option method=gear

*==============================================================================
* Parameters
*==============================================================================
* p must equal p of design/sizing.toml, which reading_error.py checks.
.param iunit   = 50n
.param p       = 3
.param csample = 1p
.param vctl    = 1.2

*==============================================================================
* Sensor diodes
*==============================================================================
ibias  0      nsense  dc {iunit}
vsense nsense vbe     0
xq1    vbe    vbe     0  0  npn13G2  le=0.9u  we=0.07u

* Q2 carries p unit currents and no load, so it is read at DC only.
fq2    0      vbe2    vsense  {p}
xq2    vbe2   vbe2    0  0  npn13G2  le=0.9u  we=0.07u

*==============================================================================
* Sampling network
*==============================================================================
* Reset is asserted at t=0 so the operating point starts with the capacitor
* discharged. Both phases leave 100 ns of non-overlap.
ssample  vbe   top  sample_ctl  0  swideal
sreset   top   0    reset_ctl   0  swideal
csample  top   0    {csample}

vsample  sample_ctl  0  pulse(0       {vctl}  5u    1n  1n  5u    10u)
vreset   reset_ctl   0  pulse({vctl}  0       4.9u  1n  1n  5.2u  10u)

.model swideal sw vt={vctl/2} vh=0 ron=100 roff=1e15

*==============================================================================
* Current sweep
*==============================================================================
* Sampling phase n ends at n x 10 us, so the twelfth and last ends at 120 us.
.control
set num_threads = 1
* Quoted, so that each current stays a word and can name its labels.
set sweep = ( "50n" "100n" "140n" "145n" "150n" "155n" "160n" "165n" "250n" "1u" )

foreach current $sweep
  alter ibias dc = $current

  op
  let vbe1_dc = v(vbe)
  let vbe2_dc = v(vbe2)
  let ratio   = @fq2[gain]
  set dc_plot = $curplot

  tran 5n 120.5u 0 5n
  meas tran vbe1_first find v(vbe) at=10u
  meas tran vbe1_last  find v(vbe) at=120u
  let vbe1_dc = {$dc_plot}.vbe1_dc
  let vbe2_dc = {$dc_plot}.vbe2_dc
  let ratio   = {$dc_plot}.ratio

  let deficit_first = vbe1_dc - vbe1_first
  let deficit_last  = vbe1_dc - vbe1_last

  * The deficits are echoed as differences, because echo keeps six digits.
  echo "result_vbe1_dc_$current = $&vbe1_dc"
  echo "result_vbe2_dc_$current = $&vbe2_dc"
  echo "result_deficit_first_$current = $&deficit_first"
  echo "result_deficit_last_$current = $&deficit_last"
end

echo "result_p = $&ratio"
echo "result_currents = $#sweep"
echo "result_end_of_run = 1"
quit
.endc

.end
