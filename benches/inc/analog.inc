* the analog cell's hierarchy above its leaf cells, which sign-off supplies from their schematics or extractions
.include ../../spice/bgcore.spice
.include ../../spice/ota.spice
.include ../../spice/faitrim_analog.spice
