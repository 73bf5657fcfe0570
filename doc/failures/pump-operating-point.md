# Pump testbench without an operating point

Mismatch sample 10 of the four-times pump stopped the pump testbench at the typical corner with "Transient op failed, timestep too small, trouble with hold-instance shold1". Gmin and source stepping both failed, and the transient operating point did not converge either.
The dump follower and the held pump node start from 0 V in the solver, so the follower's two input pairs and the replica loop begin far from their working point, and one sample's mismatch was enough to stop the solver.
The testbench now sets a `.nodeset` of the held voltage on each copy's dump node and pump node, next to the existing nodesets that start every detector idle. Sample 10 then gave 7.4 ps.
