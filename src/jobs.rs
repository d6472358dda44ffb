//! Job slots shared with GNU make: the command line's parallel work takes its cores from make.
//!
//! `make -jN` hands its recipes a jobserver (MAKEFLAGS `--jobserver-auth=fifo:PATH`, or `R,W`
//! pipe descriptors for a recipe marked recursive): N-1 one-byte tokens in a pipe. A process
//! make started owns one slot (the one it was started in); every further item it works on at
//! the same time takes a token first and writes the same byte back when done. So however many
//! recipes run side by side, at most N workers are busy. The same protocol as
//! `flow/jobslots.py`, which the Python benches use.
//!
//! Without a jobserver (outside make, `make -j1`, descriptors closed to a recipe not marked
//! recursive) a local count of `JOBS` slots bounds this process alone: the environment's
//! `JOBS` (the Makefile exports it), else `-jN` of MAKEFLAGS, else the cores we may use.
//!
//! Tokens go back in `Drop`, so also when a worker returns an error or panics. A waiting worker
//! polls the pipe (non-blocking) and the local slot every 20 ms and gives up when no item is
//! left: it never sits in a blocking read, so no token is taken after the work is done.

use std::fs::File;
use std::io::{ErrorKind, Read, Write};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};
use std::time::Duration;

const POLL: Duration = Duration::from_millis(20);

/// `O_NONBLOCK` on the Linux targets the check runs on; elsewhere no jobserver client (local
/// slots only).
#[cfg(all(
    target_os = "linux",
    any(target_arch = "x86_64", target_arch = "aarch64")
))]
const O_NONBLOCK: Option<i32> = Some(0o4000);
#[cfg(not(all(
    target_os = "linux",
    any(target_arch = "x86_64", target_arch = "aarch64")
)))]
const O_NONBLOCK: Option<i32> = None;

/// The last `--jobserver-auth=` (or older `--jobserver-fds=`) value of MAKEFLAGS.
pub fn auth(makeflags: &str) -> Option<&str> {
    makeflags
        .split_whitespace()
        .filter_map(|w| {
            w.strip_prefix("--jobserver-auth=")
                .or_else(|| w.strip_prefix("--jobserver-fds="))
        })
        .next_back()
}

/// N of the last `-jN` in MAKEFLAGS (None when absent or unlimited).
pub fn make_jobs(makeflags: &str) -> Option<usize> {
    makeflags
        .split_whitespace()
        .filter_map(|w| w.strip_prefix("-j").and_then(|n| n.parse::<usize>().ok()))
        .rfind(|&n| n > 0)
}

/// The local slot count: `JOBS`, else `-jN` of `makeflags`, else the cores we may use.
pub fn default_jobs(jobs_env: Option<&str>, makeflags: &str) -> usize {
    jobs_env
        .and_then(|j| j.trim().parse::<usize>().ok())
        .filter(|&n| n > 0)
        .or_else(|| make_jobs(makeflags))
        .unwrap_or_else(|| {
            std::thread::available_parallelism()
                .map(|n| n.get())
                .unwrap_or(1)
        })
}

#[cfg(unix)]
fn open_server(auth: Option<&str>) -> Option<File> {
    use std::os::unix::fs::{FileTypeExt, OpenOptionsExt};
    let flags = O_NONBLOCK?;
    let auth = auth?;
    let path = match auth.strip_prefix("fifo:") {
        Some(p) => p.to_string(),
        None => {
            let r: i32 = auth.split(',').next()?.parse().ok()?;
            if r < 0 {
                return None;
            }
            // a new open file description of the same pipe: non-blocking for us alone
            format!("/proc/self/fd/{r}")
        }
    };
    let f = std::fs::OpenOptions::new()
        .read(true)
        .write(true)
        .custom_flags(flags)
        .open(path)
        .ok()?;
    f.metadata().ok()?.file_type().is_fifo().then_some(f)
}

#[cfg(not(unix))]
fn open_server(_auth: Option<&str>) -> Option<File> {
    None
}

/// The slots of one process: one of our own under a jobserver plus its tokens, else `jobs`.
pub struct Slots {
    server: Option<File>,
    free: Mutex<usize>,
    cv: Condvar,
    jobs: usize,
    taken: AtomicUsize,
}

/// A held slot; given back when dropped.
pub struct Slot<'a> {
    slots: &'a Slots,
    token: Option<u8>,
}

impl Drop for Slot<'_> {
    fn drop(&mut self) {
        self.slots.release(self.token);
    }
}

impl Slots {
    /// From the environment: MAKEFLAGS (the jobserver) and JOBS.
    pub fn from_env() -> Slots {
        let mf = std::env::var("MAKEFLAGS").unwrap_or_default();
        let jobs = default_jobs(std::env::var("JOBS").ok().as_deref(), &mf);
        Slots::new(jobs, &mf)
    }

    pub fn new(jobs: usize, makeflags: &str) -> Slots {
        let jobs = jobs.max(1);
        let server = open_server(auth(makeflags));
        let free = if server.is_some() { 1 } else { jobs };
        Slots {
            server,
            free: Mutex::new(free),
            cv: Condvar::new(),
            jobs,
            taken: AtomicUsize::new(0),
        }
    }

    /// Whether make's jobserver bounds us (else the local count).
    pub fn has_server(&self) -> bool {
        self.server.is_some()
    }

    /// The thread count cap (JOBS).
    pub fn jobs(&self) -> usize {
        self.jobs
    }

    /// Tokens taken from make's pipe so far.
    pub fn tokens_taken(&self) -> usize {
        self.taken.load(Ordering::Relaxed)
    }

    fn try_token(&self) -> Option<u8> {
        let mut f = self.server.as_ref()?;
        let mut b = [0u8; 1];
        loop {
            match f.read(&mut b) {
                Ok(1) => {
                    self.taken.fetch_add(1, Ordering::Relaxed);
                    return Some(b[0]);
                }
                Err(e) if e.kind() == ErrorKind::Interrupted => continue,
                _ => return None,
            }
        }
    }

    /// A slot, waiting for one; None when `stop()` turns true while waiting.
    pub fn acquire(&self, stop: impl Fn() -> bool) -> Option<Slot<'_>> {
        let mut free = self.free.lock().unwrap_or_else(|e| e.into_inner());
        loop {
            if *free > 0 {
                *free -= 1;
                return Some(Slot {
                    slots: self,
                    token: None,
                });
            }
            if let Some(t) = self.try_token() {
                return Some(Slot {
                    slots: self,
                    token: Some(t),
                });
            }
            if stop() {
                return None;
            }
            free = self
                .cv
                .wait_timeout(free, POLL)
                .unwrap_or_else(|e| e.into_inner())
                .0;
        }
    }

    fn release(&self, token: Option<u8>) {
        let mut free = self.free.lock().unwrap_or_else(|e| e.into_inner());
        match (token, self.server.as_ref()) {
            (Some(t), Some(mut f)) => loop {
                match f.write(&[t]) {
                    Err(e) if e.kind() == ErrorKind::Interrupted => continue,
                    _ => break,
                }
            },
            _ => *free += 1,
        }
        drop(free);
        self.cv.notify_one();
    }

    /// `f` over `items` in up to `jobs` threads, each call in a slot; results in item order.
    pub fn par_map<T: Sync, R: Send>(
        &self,
        items: &[T],
        f: impl Fn(usize, &T) -> R + Sync,
    ) -> Vec<R> {
        let next = AtomicUsize::new(0);
        let done = || next.load(Ordering::SeqCst) >= items.len();
        let slots: Vec<Mutex<Option<R>>> = items.iter().map(|_| Mutex::new(None)).collect();
        let threads = self.jobs.min(items.len()).max(1);
        std::thread::scope(|sc| {
            for _ in 0..threads {
                sc.spawn(|| {
                    while !done() {
                        let Some(slot) = self.acquire(done) else {
                            break;
                        };
                        let i = next.fetch_add(1, Ordering::SeqCst);
                        if i >= items.len() {
                            break;
                        }
                        let r = f(i, &items[i]);
                        drop(slot);
                        *slots[i].lock().unwrap_or_else(|e| e.into_inner()) = Some(r);
                    }
                });
            }
        });
        slots
            .into_iter()
            .map(|m| {
                m.into_inner()
                    .unwrap_or_else(|e| e.into_inner())
                    .expect("every item ran")
            })
            .collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_makeflags() {
        let mf = " -j3 --jobserver-auth=3,4 --jobserver-auth=fifo:/tmp/GMfifo1";
        assert_eq!(auth(mf), Some("fifo:/tmp/GMfifo1"));
        assert_eq!(make_jobs(mf), Some(3));
        assert_eq!(auth("k -j"), None);
        assert_eq!(make_jobs("k -j"), None);
        assert_eq!(default_jobs(Some("5"), mf), 5);
        assert_eq!(default_jobs(Some("0"), mf), 3);
        assert_eq!(default_jobs(None, "-j2"), 2);
        // descriptors closed to a recipe not marked recursive: no jobserver
        assert!(!Slots::new(2, "-j2 --jobserver-auth=-2,-2").has_server());
    }

    /// Local slots: no more than `jobs` calls at once, every item once, in order.
    #[test]
    fn local_slots_bound_and_order() {
        let s = Slots::new(3, "");
        let now = AtomicUsize::new(0);
        let most = AtomicUsize::new(0);
        let items: Vec<usize> = (0..40).collect();
        let out = s.par_map(&items, |i, &x| {
            let k = now.fetch_add(1, Ordering::SeqCst) + 1;
            most.fetch_max(k, Ordering::SeqCst);
            std::thread::sleep(Duration::from_millis(2));
            now.fetch_sub(1, Ordering::SeqCst);
            assert_eq!(i, x);
            x * 2
        });
        assert_eq!(out, items.iter().map(|x| x * 2).collect::<Vec<_>>());
        assert!(most.load(Ordering::SeqCst) <= 3);
        assert_eq!(*s.free.lock().unwrap(), 3, "every slot given back");
    }

    /// A fifo as make's jobserver with one token: two workers at most (ours + the token),
    /// the token written back, also after a panic.
    #[cfg(target_os = "linux")]
    #[test]
    fn fifo_jobserver_bounds_and_returns_tokens() {
        let dir = std::env::temp_dir().join(format!("cf_jobs_{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let fifo = dir.join("fifo");
        let _ = std::fs::remove_file(&fifo);
        let made = std::process::Command::new("mkfifo").arg(&fifo).status();
        assert!(
            made.as_ref().is_ok_and(|s| s.success()),
            "mkfifo {}: {made:?}",
            fifo.display()
        );
        use std::os::unix::fs::OpenOptionsExt;
        let mut keeper = std::fs::OpenOptions::new()
            .read(true)
            .write(true)
            .custom_flags(O_NONBLOCK.unwrap())
            .open(&fifo)
            .unwrap();
        keeper.write_all(b"+").unwrap();
        let mf = format!("-j2 --jobserver-auth=fifo:{}", fifo.display());
        let s = Slots::new(8, &mf);
        assert!(s.has_server());
        let now = AtomicUsize::new(0);
        let most = AtomicUsize::new(0);
        let items: Vec<usize> = (0..12).collect();
        s.par_map(&items, |_, _| {
            let k = now.fetch_add(1, Ordering::SeqCst) + 1;
            most.fetch_max(k, Ordering::SeqCst);
            std::thread::sleep(Duration::from_millis(15));
            now.fetch_sub(1, Ordering::SeqCst);
        });
        assert!(most.load(Ordering::SeqCst) <= 2, "bound 2");
        let r = std::panic::catch_unwind(std::panic::AssertUnwindSafe(|| {
            let _a = s.acquire(|| false).unwrap();
            let _b = s.acquire(|| false).unwrap(); // the token
            panic!("worker error");
        }));
        assert!(r.is_err());
        let mut b = [0u8; 4];
        let n = keeper.read(&mut b).unwrap_or(0);
        assert_eq!(&b[..n], b"+", "the one token is back in the pipe");
        let _ = std::fs::remove_dir_all(&dir);
    }
}
