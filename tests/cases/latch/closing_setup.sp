* toy latch for the setup rule: D rises at edge and GATE falls off later. q rises 100 ps after D,
* and when off falls short of the boundary it rises later by the share push of that delay, and
* falls back 50 ps after GATE has fallen where lose is 1
.param vdd=1.8 off=0.5n boundary=1n edge=1n push=0 lose=0
.param short={off < boundary ? 1 : 0}
.param delay={100p*(1+push*short)}
.param back={edge+off+50p}
vgate g 0 pwl(0 {vdd} {edge+off-5p} {vdd} {edge+off+5p} 0)
vq q 0 pwl(0 0 {edge+delay-1p} 0 {edge+delay+1p} {vdd} {back-1p} {vdd} {back+1p} {vdd*(1-lose*short)})

.control
{{control}}
quit
.endc
.end
