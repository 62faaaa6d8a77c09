use std::io::{BufWriter, Write};
use std::path::Path;

/// Write to a temporary name beside the target and rename it into place.
pub fn write_atomic(path: &Path, text: &str) -> Result<(), String> {
    write_streamed(path, |out| out.write_all(text.as_bytes()))
}

/// Stream through `fill` to a temporary name beside the target and rename it
/// into place; on any error the temporary file is removed.
pub fn write_streamed(path: &Path, fill: impl FnOnce(&mut dyn Write) -> std::io::Result<()>) -> Result<(), String> {
    if let Some(parent) = path.parent() {
        if !parent.as_os_str().is_empty() {
            std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
        }
    }
    let name = path.file_name().ok_or_else(|| format!("{}: no file name", path.display()))?.to_string_lossy();
    // one name a writer, so that two threads writing the same file do not share one
    static WRITERS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let writer = WRITERS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    let temporary = path.with_file_name(format!(".{name}.{}.{writer}.tmp", std::process::id()));
    let written = std::fs::File::create(&temporary).and_then(|file| {
        let mut out = BufWriter::new(file);
        fill(&mut out)?;
        out.into_inner().map_err(|e| e.into_error())?;
        Ok(())
    });
    let renamed = written.map_err(|e| format!("{}: {e}", temporary.display())).and_then(|()| std::fs::rename(&temporary, path).map_err(|e| format!("{}: {e}", path.display())));
    if renamed.is_err() {
        std::fs::remove_file(&temporary).ok();
    }
    renamed
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn failed_write_keeps_the_old_file_and_leaves_no_temporary() {
        let folder = std::env::temp_dir().join(format!("oxbow-output-{}", std::process::id()));
        let path = folder.join("out.spice");
        write_streamed(&path, |out| out.write_all(b"R1 a b 1\n")).unwrap();
        let error = write_streamed(&path, |out| {
            out.write_all(b"R1 a b 2\n")?;
            Err(std::io::Error::other("disk full"))
        })
        .unwrap_err();
        assert!(error.contains(".out.spice.") && error.contains("disk full"), "{error}");
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "R1 a b 1\n");
        let names: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(names, ["out.spice"]);
        std::fs::remove_dir_all(&folder).ok();
    }

    /// Threads of one process that write the same file at once each use
    /// their own temporary name, so none finds its temporary renamed away.
    #[test]
    fn threads_writing_one_file_at_once_all_succeed() {
        let folder = std::env::temp_dir().join(format!("oxbow-output-threads-{}", std::process::id()));
        let path = folder.join(".spiceinit");
        let results: Vec<Result<(), String>> = std::thread::scope(|scope| {
            let handles: Vec<_> = (0..16).map(|_| scope.spawn(|| (0..20).try_for_each(|_| write_atomic(&path, "set ngbehavior=hsa\n")))).collect();
            handles.into_iter().map(|h| h.join().unwrap()).collect()
        });
        assert!(results.iter().all(Result::is_ok), "{results:?}");
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "set ngbehavior=hsa\n");
        let names: Vec<_> = std::fs::read_dir(&folder).unwrap().map(|e| e.unwrap().file_name()).collect();
        assert_eq!(names, [".spiceinit"]);
        std::fs::remove_dir_all(&folder).ok();
    }
}
