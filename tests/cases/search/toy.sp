* toy cell for the constraint search: the output rises after the edge at 1 ns to the level
* lvl, and only when off reaches the boundary if gate is 1; with slope 1 it rises later by
* the amount that off falls short of the boundary
.param vdd=1.8 off=0.5n boundary=1n lvl=1.8 slope=0 gate=1
.param late={max(0, boundary-off)*slope}
.param final={(gate == 0 || off >= boundary) ? lvl : 0}
vq q 0 pwl(0 0 {1n+10p+late} 0 {1n+12p+late} {final})

.control
{{control}}
quit
.endc
.end
