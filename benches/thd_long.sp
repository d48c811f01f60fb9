Velsel distortion, long record
.include thd_rig.spice

* Record five periods and judge the last four
.tran 10n 250u 0 10n

.control
set wr_singlescale
run
wrdata thd_long.dat v(out)
.endc
.end
