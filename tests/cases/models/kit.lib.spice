* a model library of two sections, for the reducer's tests
.lib tt
.param corner_factor=1
.include "sub/params_tt.spice"
.include "sub/devices.spice"
.lib "other.lib.spice" extra
.endl tt

.lib ss
.param corner_factor=2
.include "sub/devices.spice"
.endl ss

.lib open
.param never_closed=1
