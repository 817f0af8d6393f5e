.lib "{{library}}" {{process}}
.temp {{temperature}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
