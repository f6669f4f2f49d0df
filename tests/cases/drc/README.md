# DRC verdict cases

`tests/drc_selftest.tcl` copies the good layout's DRC run folder (run/integ/layout/good/drc, made
by the flow) and plants each case's edit in the copy; `flow/drc.tcl -verdict` must then give the
`expect`ed verdict. Edits:

    truncate_lyrdb N       cut the report database N characters before its end
    drop_line REGEX        delete every log line matching REGEX
    add_item CATEGORY      add one violation item of CATEGORY to the report, verdict left alone
    expect pass|fail|incomplete
    pattern REGEX          the verdict output must match it
