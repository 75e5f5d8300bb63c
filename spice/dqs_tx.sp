* DQS transmitter: the last serialiser stage with fixed data, so strobe and data edges leave together
.subckt dqs_tx ck1g ck1gb oe pad vdd vss
xmux vdd vss ck1g ck1gb ser vdd vss tx_mux2
xdrv ser oe pad vdd vss tx_driver
.ends dqs_tx
