span bench stand-in with its ends on one line
.include ../spice/chrys.spice
.param vslow=0.12 vfast=0.6
.param vset=vslow
.end
