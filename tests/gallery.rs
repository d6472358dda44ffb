//! Properties of every gallery cell that need no external tool.

use crossfinger::emit::gds;
use crossfinger::gallery;
use crossfinger::geom::{Layout, Nm, Rect};
use crossfinger::tech::{GRID, Layer};

fn cells() -> Vec<crossfinger::pcell::Cell> {
    let text = std::fs::read_to_string(concat!(
        env!("CARGO_MANIFEST_DIR"),
        "/tests/cases/gallery.txt"
    ))
    .unwrap();
    gallery::parse(&text).unwrap()
}

#[test]
fn every_coordinate_is_on_the_grid() {
    for c in cells() {
        assert!(
            c.layout.off_grid(GRID).is_empty(),
            "{}: {:?}",
            c.name,
            c.layout.off_grid(GRID)
        );
    }
}

#[test]
fn the_grid_check_catches_an_off_grid_shape() {
    let mut l = Layout::default();
    l.rect(Layer::Li1, Rect::new(Nm(0), Nm(0), Nm(172), Nm(340)));
    assert_eq!(l.off_grid(GRID), vec![("li1".to_string(), Nm(172))]);
}

#[test]
fn gallery_has_the_asked_sweep() {
    let cs = cells();
    // 2 devices x 4 W x 2 L x 5 nf x 3 variants, 6 taps, 4 via stacks
    assert_eq!(cs.len(), 240 + 6 + 4);
    let n = |k: &str| cs.iter().filter(|c| c.name.starts_with(k)).count();
    assert_eq!(n("nfet_01v8_"), 120);
    assert_eq!(n("pfet_01v8_hvt_"), 120);
}

#[test]
fn reference_netlist_follows_parameters() {
    let c = gallery::mos_cell(
        crossfinger::tech::MosKind::Nfet01v8,
        Nm(1000),
        Nm(500),
        4,
        gallery::Variant::Alone,
    )
    .unwrap();
    let s = c.netlist.to_spice(&c.name);
    assert_eq!(
        s.matches("sky130_fd_pr__nfet_01v8 w=1.0 l=0.5").count(),
        4,
        "{s}"
    );
}

#[test]
fn gds_round_trips_through_gds21() {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR"));
    for c in cells().iter().step_by(17) {
        let p = dir.join(format!("{}.gds", c.name));
        gds::write_cell(c, &p).unwrap();
        let back = gds::read_layout(&p, &c.name).unwrap();
        assert_eq!(back.sorted().shapes, c.layout.sorted().shapes, "{}", c.name);
        assert_eq!(back.labels.len(), c.layout.labels.len(), "{}", c.name);
    }
}

#[test]
fn two_builds_are_byte_identical() {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR"));
    let c = &cells()[7];
    let (a, b) = (dir.join("det_a.gds"), dir.join("det_b.gds"));
    gds::write_cell(c, &a).unwrap();
    gds::write_cell(
        &gallery::parse(
            &std::fs::read_to_string(concat!(
                env!("CARGO_MANIFEST_DIR"),
                "/tests/cases/gallery.txt"
            ))
            .unwrap(),
        )
        .unwrap()[7],
        &b,
    )
    .unwrap();
    assert_eq!(std::fs::read(a).unwrap(), std::fs::read(b).unwrap());
}
