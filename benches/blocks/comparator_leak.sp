vitsar_comparator input gate current while idle

.option gmin=1e-15 abstol=1e-15

* SUPPLY
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vstb strobe 0 0

* INPUT CASES
* Both inputs low, both high, and split both ways as in the droop case, where the
* high input sets the floating tail and the low one sees the full gate-drain voltage.
vlow_lp low_lp 0 0.1
vlow_ln low_ln 0 0.1
xlow low_lp low_ln strobe low_cp low_cn vdd 0 vitsar_comparator

vhigh_hp high_hp 0 0.98
vhigh_hn high_hn 0 0.98
xhigh high_hp high_hn strobe high_cp high_cn vdd 0 vitsar_comparator

vsplit_sp split_sp 0 0.1
vsplit_sn split_sn 0 0.98
xsplit split_sp split_sn strobe split_cp split_cn vdd 0 vitsar_comparator

vswap_wp swap_wp 0 0.98
vswap_wn swap_wn 0 0.1
xswap swap_wp swap_wn strobe swap_cp swap_cn vdd 0 vitsar_comparator

.control
save vlow_lp#branch vlow_ln#branch vhigh_hp#branch vhigh_hn#branch vsplit_sp#branch
+ vsplit_sn#branch vswap_wp#branch vswap_wn#branch xsplit.tail xsplit.drain_p
tran 50n 10u

* current into each input, averaged once the floating tail has settled
set sources = ( vlow_lp vlow_ln vhigh_hp vhigh_hn vsplit_sp vsplit_sn vswap_wp vswap_wn )
let worst = 0
foreach source $sources
  let into = -{$source}#branch
  meas tran current avg into from=5u to=10u
  let current_pa = current*1e12
  echo "$source: $&current_pa pA"
  if abs(current) gt worst
    let worst = abs(current)
  end
end
meas tran tail_v find v(xsplit.tail) at=10u
meas tran drain_v find v(xsplit.drain_p) at=10u
let gate_leak_pa = worst*1e12
echo "gate_leak_pa = $&gate_leak_pa"
.endc

.end
