.param wire_scale=1
.param mismatch=0
