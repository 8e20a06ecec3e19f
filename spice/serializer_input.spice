.subckt serializer_input in vdd vss

* The clock pin of sg13g2_dfrbp_1 is an inverter of the sg13g2_inv_1 size, so each flop is
* represented by that inverter with its inner clock node's load, at a small part of the flop's cost.
xclock1 clock1 in vdd vss sg13g2_inv_1
xclock2 clock2 in vdd vss sg13g2_inv_1
xclock3 clock3 in vdd vss sg13g2_inv_1
xclock4 clock4 in vdd vss sg13g2_inv_1
xclock1_load clock1 vss cap_cmim w=1.4u l=1.4u m=1
xclock2_load clock2 vss cap_cmim w=1.4u l=1.4u m=1
xclock3_load clock3 vss cap_cmim w=1.4u l=1.4u m=1
xclock4_load clock4 vss cap_cmim w=1.4u l=1.4u m=1

* wire to the serializer
xwire in vss cap_cmim w=2.6u l=2.6u m=1

.ends serializer_input
