* DQ transmitter: serialiser tree into the pad driver
.subckt dq_tx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb oe pad vdd vss
xser d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb ser vdd vss tx_serialiser
xdrv ser oe pad vdd vss tx_driver
.ends dq_tx
