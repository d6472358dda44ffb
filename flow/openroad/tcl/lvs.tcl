# netgen -batch source lvs.tcl: block LVS, layout = Magic extraction (SPICE),
# reference = Verilog with power pins + the kit's cell SPICE + our cells' SPICE.
# env: CF_LAY CF_REF_V CF_REF_SPICE (space-separated SPICE libraries) CF_TOP
#      CF_SETUP (kit netgen setup) CF_OUT (text report; JSON beside it)
set lay [readnet spice $env(CF_LAY)]
set ref -1
foreach f $env(CF_REF_SPICE) {
    if {$ref < 0} { set ref [readnet spice $f] } else { readnet spice $f $ref }
}
readnet verilog $env(CF_REF_V) $ref
lvs "$lay $env(CF_TOP)" "$ref $env(CF_TOP)" $env(CF_SETUP) $env(CF_OUT) -json
quit
