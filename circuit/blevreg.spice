.subckt blevreg vin vss vout vref vaon en ss_rel cmp bok lim trim0 trim1 trim2
xcore vin vss vref vout gate isense pgtap ib_cmp ib_lim lim_g bok_h en_h en_hb ss_h ss_hb trim0 trim1 trim2 blevreg_core
xpass vin gate vout isense isl blevreg_pass
xilim vin vss vout isl lim_g ib_lim en_h en_hb lim_h blevreg_ilim
xpgcomp vin vss pgtap vref ib_cmp en_h en_hb cmp_h blevreg_pgcomp
xls_en vin vaon vss en en_h en_hb blevreg_lsup
xls_ss vin vaon vss ss_rel ss_h ss_hb blevreg_lsup
xls_cmp vin vaon vss cmp_h cmp blevreg_lsdown
xls_bok vin vaon vss bok_h bok blevreg_lsdown
xls_lim vin vaon vss lim_h lim blevreg_lsdown
.ends blevreg
