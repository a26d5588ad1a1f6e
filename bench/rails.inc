* ============================================================================
* rails.inc  nominal retention rails of the bench sources
* ============================================================================
* Each corner sets dvret, its static rail error toward the other rail, so a
* source is written {vddl_nom - dvret} or {vssh_nom + dvret}.

.param vddl_nom = 0.65
.param vssh_nom = 0.35
