# signoff's own ngspice settings for the decks that a command bench runs
# itself: one thread a run (ngspice otherwise starts two), the kit's models
# unchecked, and ten printed digits

proc write_spiceinit {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set norefvalue"
        "set numdgt=10"
        "set ngbehavior=hsa"
    } "\n"]
    close $handle
}
