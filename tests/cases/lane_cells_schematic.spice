* The cells of bench lane
* rx_vddr
.subckt rx_vddr vref ibias vddr nbias pbias en vdd vss
.ends
* rx_afe
.subckt rx_afe pad vref cal os5 os4 os3 os2 os1 os0 nbias pbias vddr rxp rxn vdd vss
.ends
