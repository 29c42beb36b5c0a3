# Loop: runs started with VIN off the divider and VCTRL before the enable clamp

A run started at the predicted VCTRL still began 0.9% to 1.5% off its locked period at tt and 125 C, and the
continuation of the same run, started at its own final VCTRL, began 1.5% off. At tt the 125 C run of
accuracy_10m then ended before a settled window (`.ci/run` of commit b76a567).

Two start values were wrong. VIN was set to 0.497 VDD, the divider's ratio at 27 C, but the ratio moves with
temperature by design: VR is 0.930 V at 125 C and 1.8 V, so VIN started 35 mV below VRS and the integrator
pulled VCTRL down by about 5 mV in the first two periods. The enable clamp also takes 1.0 mV to 1.8 mV out of
CINT before EN rises. The loop needs some 30 periods to win either back.

VIN now starts at VR from an operating point of the front end at the run's supply and temperature (with the
res_xhigh_po TC restored where the run restores it), and VCTRL starts higher by the dip that the last run
measured 2.2 ns after EN. A 1.2 us deck of the same 125 C case then started 0.27% off and the runs of the next
accuracy_10m testbench at tt started 0.10% to 0.15% off at 27 C (`signoff sim signoff/clip_fll.toml
accuracy_10m --corner tt`). The meter's settling test also follows the record's own jitter now (three times the
jitter of a difference of two eight-period means, read from second differences, never below 1e-4), because the
numerical jitter at tt reaches 2e-4 of a period and held the settled 125 C run short of its window.
