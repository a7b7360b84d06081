* the stand-in cells are linear, so their process section holds no models
.lib tt
.endl tt
