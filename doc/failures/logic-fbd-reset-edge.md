# Feedback counter unknown when reset starts low

The first Icarus run of the controller around the model held `rst_n` at 0 from time zero. The search ended on code 6 with vtune at 0.598 V and the loop settled, yet lock was never declared in 50 µs.
The feedback count read as X, so every count window failed. The Gray counter and its reset synchroniser are clocked by `clk_fbd`, which does not toggle while `en` is low, and an `always_ff @(posedge clk_fbd or negedge rst_n)` block sees no event when `rst_n` starts at 0. The `clk_ctl` domain was reset only because its clock kept running.

Silicon resets that domain on the level, so the RTL is unchanged. Every testbench now starts `rst_n` at X and pulls it low, and the reset test drives it from X to 0 as a part would see it. `doc/registers.md` tells bring-up code to do the same. With that edge, lock was declared 3.9 µs after the search ended.
