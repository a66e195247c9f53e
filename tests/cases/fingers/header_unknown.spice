.include /somewhere/models.lib
.temp 27
.param vdd=1.2
