* detector and offset store as the tanks' load in the core benches
* zero is low as in the search; the comparator is left out, because it sits behind the store's
* preamplifier and cannot reach the tanks
xqed vdd vss ip in qp qn dp dn vb_qed vss qed
xst vdd vss dp dn sp sn vss vb_qed offset_store
