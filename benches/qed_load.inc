* detector, offset store and comparator as the tanks' load in the core benches
* zero is low as in the search, and the comparator's clock is held high, its reset state
xqed vdd vss ip in qp qn dp dn vb_qed vss qed
xst vdd vss dp dn sp sn vss vb_qed offset_store
xsa vdd vss sp sn vdd sa_q sa_qb strongarm
