span bench stand-in whose ends are set apart
.param vslow=0.12
.param vfast=0.6
.end
