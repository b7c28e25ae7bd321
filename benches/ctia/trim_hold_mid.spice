* every bench holds the nominal trim code 7 instead of searching, for the datasheet's untrimmed view
.csparam trim_held = 7
