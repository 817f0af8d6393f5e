* toy latch for the hold rule: GATE falls at gate, and q holds rest but, when off falls short of
* the boundary, stands off it by dip for 5 ps from the time at
.param vdd=1.8 off=0.5n boundary=1n gate=1n rest=0 dip=0 at=1.5n
.param excursion={off < boundary ? dip : 0}
vgate g 0 pwl(0 {vdd} {gate-5p} {vdd} {gate+5p} 0)
vq q 0 pwl(0 {rest} {at} {rest} {at+2p} {rest+excursion} {at+7p} {rest+excursion} {at+9p} {rest})

.control
{{control}}
quit
.endc
.end
