.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {{models}}/continuous/parameters_fet_{{process}}.spice
.include {{models}}/continuous/parameters_res_nom.spice
.include {{models}}/continuous/parameters_cap_nom.spice
.include {{models}}/continuous/models_global.spice
.include {{models}}/continuous/models_fet.spice
.include {{models}}/continuous/models_bjt.spice
.include {{models}}/continuous/models_diodes.spice
.include {{models}}/continuous/models_resistors.spice
.include {{models}}/continuous/models_capacitors.spice
.include {{models}}/corners/{{process}}.spice
.include {{models}}/corners/{{process}}/specialized_cells.spice
.include {{models}}/rescap/res_typical__cap_typical.spice
.include {{models}}/rescap/res_typical__cap_typical__lin.spice
.temp {{temperature}}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
