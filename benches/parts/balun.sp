.subckt balun in out_p out_n gnd

* lattice arms, 50 ohm to 200 ohm differential, 100 ohm reactance at 2.44 GHz, inductor q of 10
lbal_a in bal_a 6.5227n
rbal_a bal_a out_p 10
cbal_a in out_n 0.65227p
cbal_b gnd out_p 0.65227p
lbal_b gnd bal_b 6.5227n
rbal_b bal_b out_n 10

* shunt inductor of 18 nH (q of 10) tunes out most of the lnta input capacitance
lbal_shunt out_p bal_shunt 18n
rbal_shunt bal_shunt out_n 27.6
.ends balun
