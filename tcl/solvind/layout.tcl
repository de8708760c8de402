namespace eval ::solvind::layout {}

proc ::solvind::layout::run {sizesfile outdir} {
    ::solvind::fail "layout is not written yet"
}
