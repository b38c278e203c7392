// CPU time of an ngspice run against the process's own account of its children

use helva::engine::{Deck, Engine};
use std::path::PathBuf;

// User and system seconds of every child that this process has waited for
fn children_seconds() -> f64 {
    let mut usage: libc::rusage = unsafe { std::mem::zeroed() };
    // SAFETY: usage is valid for writes
    assert_eq!(unsafe { libc::getrusage(libc::RUSAGE_CHILDREN, &mut usage) }, 0);
    let seconds = |time: libc::timeval| time.tv_sec as f64 + time.tv_usec as f64 * 1e-6;
    seconds(usage.ru_utime) + seconds(usage.ru_stime)
}

// A transient that keeps ngspice busy for about a second, so that CPU time well exceeds the clock's grain
fn busy_deck() -> Deck {
    let text = "busy\nv1 a 0 sin(0 1 1g)\nr1 a b 1k\nc1 b 0 1p\n.control\ntran 1p 200n 0 1p\nmeas tran peak max v(b)\n.endc\n.end\n";
    Deck::new("busy", text, vec!["peak".into()]).unwrap()
}

// This binary holds one test, so no other thread starts a child while it counts
#[test]
fn cpu_time_agrees_with_the_children_account() {
    let build = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("engine-cost");
    let _ = std::fs::remove_dir_all(&build);
    let engine = Engine::new(&build, Some(1));

    println!("timing a busy deck past the cache");
    let before = children_seconds();
    let cost = engine.time(&busy_deck()).unwrap();
    let after = children_seconds();
    let account = after - before;
    println!("wait4 gives {:.3} s CPU and {:.3} s wall; the children's account grew by {account:.3} s", cost.cpu, cost.wall);

    // One run is the only child, so the two accounts agree, and a single thread can't pass the wall time
    assert!(cost.cpu > 0.2, "{cost:?}");
    assert!((cost.cpu - account).abs() <= 0.02 + 0.02 * account, "{cost:?} against {account}");
    assert!(cost.cpu <= cost.wall * 1.05 + 0.02, "{cost:?}");
    let _ = std::fs::remove_dir_all(&build);
}
