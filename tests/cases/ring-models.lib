* the stand-in ring stages are behavioural, so their process section holds no models
.lib tt
.endl tt
