.subckt blevreg_core vin vss vref vout gate isense pgtap ib_cmp ib_lim lim_g bok_h en_h en_hb ss_h ss_hb trim0 trim1 trim2
xbias vin vss en_h en_hb ib_ota ib_buf ib_cmp ib_lim bok_h blevreg_bias
xota vin vss vref ref_ss fb ea vout ib_ota isense ib_fol lim_g en_h en_hb ss_h ss_hb blevreg_ota
xbuffer vin vss ea gate vout ib_buf ib_fol en_h en_hb blevreg_buffer
xdivider vout vss fb pgtap trim0 trim1 trim2 blevreg_divider
.ends blevreg_core
