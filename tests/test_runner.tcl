# Runner tests

# Global names set by a case
# A case body runs at global level. The runner keeps its paths in its own namespace, so this
# case's root and here do not move where it reads the known misses.
krab::test::case runner_keeps_its_paths {
    set root [file join [krab::test::scratch runner] no_such_repository]
    set here $root
    krab::test::check {[file readable [file join $krab::test::runner::root doc misses.md]]} \
        "the runner's root moved to $krab::test::runner::root"
    file delete -force [file dirname $root]
}
