tinstart wake-up on transistors, read against the envelope model
.include ../spice/tinstart.sp
.include wakeup_drive.sp

.control
save v(xdut.dp) v(xdut.dn)
tran 5p 100n 0 5p
write model_wakeup.raw v(xdut.dp) v(xdut.dn)
.endc

.end
