* capture deck stand-in
.include cells.spice
.end
