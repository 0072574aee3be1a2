loop template with the trim
.include ../trim/trim.spice
.end
