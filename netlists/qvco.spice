* Quadrature LC ring oscillator

.subckt qvco tank0 tank1 tank2 tank3 vtune band0 band1 band2 band3 vvar vring vbn vtail vdd vss

* Cells, tails shared on one node
xcell0 tank0 end0 tail vtune vvar vbn vtail vdd vss colpitts_cell
xcell1 tank1 end1 tail vtune vvar vbn vtail vdd vss colpitts_cell
xcell2 tank2 end2 tail vtune vvar vbn vtail vdd vss colpitts_cell
xcell3 tank3 end3 tail vtune vvar vbn vtail vdd vss colpitts_cell

* Coils, end A to end B
xcoil0 tank0 end0 vss coil q={coil_q}
xcoil1 tank1 end1 vss coil q={coil_q}
xcoil2 tank2 end2 vss coil q={coil_q}
xcoil3 tank3 end3 vss coil q={coil_q}

* Band banks and coupling ring
xbank tank0 end0 tank1 end1 tank2 end2 tank3 end3 band0 band1 band2 band3 vring vdd vss bank_ring

.ends
