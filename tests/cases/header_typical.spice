* typical
* Header of the typical corner in the form signoff writes, with the kit's
* folder shortened to KIT.  Written for the lane's corner check.
.param MC_MM_SWITCH=0
.include KIT/combined/continuous/parameters_fet_tt.spice
.include KIT/combined/continuous/parameters_res_nom.spice
.include KIT/combined/continuous/models_fet.spice
.include KIT/combined/corners/tt.spice
.option seed=1
.temp 25
.param vdd=1.8
