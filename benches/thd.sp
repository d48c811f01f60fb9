Velsel distortion
.include thd_rig.spice

* Settle for 1 us, then record one whole period
.tran 10n 51u 0 10n

.control
set wr_singlescale
run
wrdata thd.dat v(out)
.endc
.end
