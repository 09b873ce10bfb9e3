* datasheet table test: a bench that simulates the drawn cell
Xdut vcc 0 in out blk_core
.end
