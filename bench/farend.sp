* far end of the lane: terminations, pads, back-channel driver and its hybrid

.subckt farend line ck hyb drive quiet vss
rterm line quiet 50
cpad line vss 150f

* back-channel driver steers 0 to 2 mA into the line, drive gives 1 V per mA
gdrive line vss drive vss 1m

* own signal against 25 ohm is added back, so hyb holds the forward signal
bhybrid hyb vss v = v(line) - v(quiet) + 25 * 1m * (v(drive, vss) - 1)

rck ck quiet 50
cck ck vss 150f
.ends farend
