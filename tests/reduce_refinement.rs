use std::process::Command;

#[test]
fn plain_reduce_prints_the_refinement_and_where_its_delays_are() {
    let output_file = std::env::temp_dir().join(format!("oxbow-reduce-refinement-{}.spice", std::process::id()));
    let output = Command::new(env!("CARGO_BIN_EXE_oxbow-reduce"))
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .args(["reduce", "tests/cases/ext2spice/long/plain/route_long_plain_hier.spice", "--driver-pin", "Xxdrv0:X", "--far-end", "OUT"])
        .args(["--ext-dir", "tests/cases/ext2spice/long/extresist", "--threshold-ps", "4", "-o"])
        .arg(&output_file)
        .output()
        .unwrap();
    std::fs::remove_file(&output_file).ok();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{stderr}");
    let line = stderr.lines().find(|l| l.contains("reference of route OUT refined")).unwrap_or_else(|| panic!("no refinement line in {stderr}"));
    assert!(line.contains("to 34 sections and 34 nodes, unrefined 3 sections"), "{line}");
    assert!(line.contains("refined and unrefined references only under --check"), "{line}");
}
