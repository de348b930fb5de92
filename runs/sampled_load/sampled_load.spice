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
.param iunit   = 50n
.param csample = 1p
.param vctl    = 1.2

*==============================================================================
* Sensor diode
*==============================================================================
ibias  0    vbe    dc {iunit}
xq1    vbe  vbe  0  0  npn13G2  le=0.9u  we=0.07u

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
echo "RESULT iunit vdc_V vend_first_V vend_last_V deficit_first_mV deficit_last_mV"

foreach current 50n 100n 140n 145n 150n 250n 1u
  alter ibias dc = $current

  op
  let vdc = v(vbe)
  set dc_plot = $curplot

  tran 5n 120.5u 0 5n
  meas tran vend_first find v(vbe) at=10u
  meas tran vend_last  find v(vbe) at=120u
  let vdc = {$dc_plot}.vdc
  let deficit_first = 1000*(vdc - vend_first)
  let deficit_last  = 1000*(vdc - vend_last)
  echo "RESULT $current $&vdc $&vend_first $&vend_last $&deficit_first $&deficit_last"
end

quit
.endc

.end
