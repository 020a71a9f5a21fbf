* receiver with its quad sources split by two ammeters, gain code and if load
vsupply vdd 0 dc {vdd} ac 0
xdut rf_p rf_n lo_p lo_n if_p if_n gain3 gain2 gain1 gain0 vdd 0 src_p src_n srcq_p srcq_n squall_rx_probed
vam_q_p src_p srcq_p 0
vam_q_n src_n srcq_n 0
bquad iq 0 v=(i(vam_q_p) - i(vam_q_n)) / 2
xif_load if_p if_n if_load

* gain bits of the code through the driver's series resistance
vgain0 gain_drive0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
rgain0 gain_drive0 gain0 1k
vgain1 gain_drive1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
rgain1 gain_drive1 gain1 1k
vgain2 gain_drive2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
rgain2 gain_drive2 gain2 1k
vgain3 gain_drive3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
rgain3 gain_drive3 gain3 1k
