* toy cell for the push-out rule: the output crosses half its swing 100 ps after the edge at
* 1 ns, and later by the share push of that delay when off falls short of the boundary
.param vdd=1.8 off=0.5n boundary=1n push=0
.param delay={off < boundary ? 100p*(1+push) : 100p}
vq q 0 pwl(0 0 {1n+delay-1p} 0 {1n+delay+1p} {vdd})

.control
{{control}}
quit
.endc
.end
