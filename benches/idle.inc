* start from the idle state in which every read ends (WLEN and SAE low, precharge on);
* the powerup bench covers every other start
.ic v(xdut.wlen)=0 v(xdut.sae)=0
