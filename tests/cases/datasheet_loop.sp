* datasheet table test: a bench without the drawn cell
* blk_core is not part of this bench
Xbias vcc 0 pd nb blk_bias  $ blk_core stays out
.end
