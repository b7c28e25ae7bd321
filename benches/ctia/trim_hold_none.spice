* every bench searches for its trim code
.csparam trim_held = -1
