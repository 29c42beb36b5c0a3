res_xhigh_po against xhigh_po_tc over temperature
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include XHIGH_TC
Vkit kit 0 1
Vtc restored 0 1
XRkit kit 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=100
XRtc restored 0 0 xhigh_po_tc_0p35 l=100
.control
set num_threads=1
foreach temperature -40 27 125
  set temp = $temperature
  op
  let r_kit = -1/i(vkit)
  let r_tc = -1/i(vtc)
  echo "t$temperature r_kit = $&r_kit"
  echo "t$temperature r_tc = $&r_tc"
end
.endc
.end
