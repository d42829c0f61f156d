* column cells as netlisted from their schematics
.include ../build/netlists/urbisk_pixel.spice
.include ../build/netlists/urbisk_ota.spice
.include ../build/netlists/urbisk_sink.spice
.include ../build/netlists/urbisk_bias.spice
.include ../build/netlists/urbisk_sample_hold.spice
.include ../build/netlists/urbisk_buffer.spice
.include ../spice/urbisk_column.spice
