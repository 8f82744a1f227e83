missing npn deck: a marker on a net without a device
.save <<npn xdut.xcore.xnpn TBUS ie>>
.control
op
.endc
.end
