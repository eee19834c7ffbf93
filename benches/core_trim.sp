Majtrim core trim: buffer offset at every code, with the core drawn and extracted

* Only the core is listed in its configuration, so the other blocks come in as schematics.
.include cells/bias.sp
.include cells/stage2.sp
.include cells/testnet.sp
.include cells/lvlshift.sp
.include cells/shifter.sp
.include cells/dvdd_detect.sp

* the whole amplifier's trim bench
.include benches/trim.sp

.end
