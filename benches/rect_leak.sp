rect_leak  rectifier leakage from the held output with RF off
* ----------------------------------------------------------------------------
* rect_leak.sp  Current drawn from the held output with RF off
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- source
vrf     src     0       sin(0 0 2g)
rsrc    src     rf_in   50

* ---------------------------------------------------------------- circuit
xmatch  rf_in   rfp     rfn     0       match
xrect   rfp     rfn     vout    0       rect_core

* ---------------------------------------------------------------- load
vhold   vout    0       {vdd}
chold   vout    0       2p

* Gmin stepping fails on the stacked subthreshold devices at ss_cold, so
* the operating point is reached by source stepping in small steps.
.options method=gear reltol=1e-4 srcsteps=1000 itl1=2000

.control
set num_threads=1
save vhold#branch

* ---------------------------------------------------------------- run
* The operating point is the steady state itself. A transient would need
* milliseconds, because the stack settles on picoamperes at ss_cold.
op

* A failed operating point leaves no branch current, so it is checked first.
if length(vhold#branch) gt 0
  let ileak_na = -vhold#branch*1e9
  echo "ileak_na = $&ileak_na"
else
  echo "ileak_na = failed"
end
.endc
.end
