* Quadrature LC ring oscillator

.subckt qvco tank0 tank1 tank2 tank3 vtune band0 band1 band2 band3 vvar vring vbn vtail vdd vss

* Cells, each coupled from the one before it. Cells 0 and 2 share source node s02 and cells
* 1 and 3 share s13: each node is a virtual ground only while its pair runs in antiphase,
* which takes the NMOS gain away from the antiphase and in-phase modes.
xcell0 vdd end3 tank0 end0 tank3 vvar vtune s02 vtail vbn vss colpitts_cell
xcell1 vdd end0 tank1 end1 tank0 vvar vtune s13 vtail vbn vss colpitts_cell
xcell2 vdd end1 tank2 end2 tank1 vvar vtune s02 vtail vbn vss colpitts_cell
xcell3 vdd end2 tank3 end3 tank2 vvar vtune s13 vtail vbn vss colpitts_cell

* Coils, end A to end B
xcoil0 tank0 end0 vss coil q={coil_q}
xcoil1 tank1 end1 vss coil q={coil_q}
xcoil2 tank2 end2 vss coil q={coil_q}
xcoil3 tank3 end3 vss coil q={coil_q}

* Band banks, coupling ring and common-mode damper
xbank tank0 end0 tank1 end1 tank2 end2 tank3 end3 band0 band1 band2 band3 vring vdd vss bank_ring

* Amplitude detector, which takes current from vtail as the swing grows
xamp tank0 tank1 tank2 tank3 vtail vbn vdd vss amp_detector

.ends
