* model library whose tt section includes a file that is not there
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.endl tt
