use std::io::{BufWriter, Write};
use std::path::{Path, PathBuf};

pub fn write_atomic(path: &Path, text: &str) -> Result<(), String> {
    write_streamed(path, |out| out.write_all(text.as_bytes()))
}

pub fn write_streamed(path: &Path, fill: impl FnOnce(&mut dyn Write) -> std::io::Result<()>) -> Result<(), String> {
    Staged::write(path, fill)?.place()
}

// temporary beside its target
pub struct Staged {
    target: PathBuf,
    temporary: PathBuf,
    placed: bool,
}

impl Staged {
    pub fn write(path: &Path, fill: impl FnOnce(&mut dyn Write) -> std::io::Result<()>) -> Result<Staged, String> {
        if let Some(parent) = path.parent() {
            if !parent.as_os_str().is_empty() {
                std::fs::create_dir_all(parent).map_err(|e| format!("{}: {e}", parent.display()))?;
            }
        }
        let name = path.file_name().ok_or_else(|| format!("{}: no file name", path.display()))?.to_string_lossy();
        // Each writer takes its own temporary name because two threads can write the same file at
        // once.
        static WRITERS: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let writer = WRITERS.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let staged = Staged { target: path.to_path_buf(), temporary: path.with_file_name(format!(".{name}.{}.{writer}.tmp", std::process::id())), placed: false };
        std::fs::File::create(&staged.temporary)
            .and_then(|file| {
                let mut out = BufWriter::new(file);
                fill(&mut out)?;
                out.into_inner().map_err(|e| e.into_error())?;
                Ok(())
            })
            .map_err(|e| format!("{}: {e}", staged.temporary.display()))?;
        Ok(staged)
    }

    pub fn path(&self) -> &Path {
        &self.temporary
    }

    pub fn place(mut self) -> Result<(), String> {
        std::fs::rename(&self.temporary, &self.target).map_err(|e| format!("{}: {e}", self.target.display()))?;
        self.placed = true;
        Ok(())
    }
}

impl Drop for Staged {
    fn drop(&mut self) {
        if !self.placed {
            std::fs::remove_file(&self.temporary).ok();
        }
    }
}

// kept unless passed
pub struct RunFolder {
    path: PathBuf,
    passed: bool,
}

impl RunFolder {
    pub fn new(path: PathBuf) -> RunFolder {
        RunFolder { path, passed: false }
    }

    pub fn pass(&mut self) {
        self.passed = true;
    }
}

impl std::ops::Deref for RunFolder {
    type Target = Path;

    fn deref(&self) -> &Path {
        &self.path
    }
}

impl Drop for RunFolder {
    fn drop(&mut self) {
        if !self.passed {
            eprintln!("kept the run folder {}", self.path.display());
        } else if let Err(error) = std::fs::remove_dir_all(&self.path) {
            eprintln!("{}: not removed: {error}", self.path.display());
        }
    }
}

// new files through their folder
fn canonical(path: &Path) -> Option<PathBuf> {
    path.canonicalize().ok().or_else(|| {
        let name = path.file_name()?;
        let parent = path.parent().filter(|p| !p.as_os_str().is_empty()).unwrap_or(Path::new("."));
        Some(parent.canonicalize().ok()?.join(name))
    })
}

// same path or hard link
pub fn same_file(output: &Path, input: &Path) -> bool {
    use std::os::unix::fs::MetadataExt;
    if let (Ok(a), Ok(b)) = (std::fs::metadata(output), std::fs::metadata(input)) {
        if (a.dev(), a.ino()) == (b.dev(), b.ino()) {
            return true;
        }
    }
    matches!((canonical(output), canonical(input)), (Some(a), Some(b)) if a == b)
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

    #[test]
    fn staged_file_replaces_the_target_only_when_placed() {
        let folder = std::env::temp_dir().join(format!("oxbow-output-staged-{}", std::process::id()));
        let path = folder.join("out.spice");
        write_atomic(&path, "R1 a b 1\n").unwrap();
        let names = || -> Vec<_> { std::fs::read_dir(&folder).unwrap().map(|e| e.unwrap().file_name()).collect() };

        // dropped before it is placed
        let staged = Staged::write(&path, |out| out.write_all(b"R1 a b 2\n")).unwrap();
        assert_eq!(staged.path().parent(), path.parent());
        assert_eq!(std::fs::read_to_string(staged.path()).unwrap(), "R1 a b 2\n");
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "R1 a b 1\n");
        drop(staged);
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "R1 a b 1\n");
        assert_eq!(names(), ["out.spice"]);

        // placed
        Staged::write(&path, |out| out.write_all(b"R1 a b 3\n")).unwrap().place().unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "R1 a b 3\n");
        assert_eq!(names(), ["out.spice"]);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn run_folder_is_removed_after_a_pass_and_kept_otherwise() {
        let folders: Vec<PathBuf> = ["passed", "failed"].iter().map(|name| std::env::temp_dir().join(format!("oxbow-output-run-{name}-{}", std::process::id()))).collect();
        for folder in &folders {
            std::fs::create_dir_all(folder.join("flat")).unwrap();
            std::fs::write(folder.join("flat/deck.sp"), "* deck\n").unwrap();
        }
        let mut passed = RunFolder::new(folders[0].clone());
        passed.pass();
        assert!(passed.join("flat/deck.sp").is_file());
        drop(passed);
        drop(RunFolder::new(folders[1].clone()));
        assert!(!folders[0].exists());
        assert!(folders[1].join("flat/deck.sp").is_file());
        std::fs::remove_dir_all(&folders[1]).ok();
    }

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

    #[test]
    fn same_file_through_spellings_and_links() {
        let folder = std::env::temp_dir().join(format!("oxbow-output-same-{}", std::process::id()));
        let link = folder.with_extension("link");
        std::fs::remove_dir_all(&folder).ok();
        std::fs::remove_file(&link).ok();
        std::fs::create_dir_all(folder.join("sub")).unwrap();
        let input = folder.join("in.spice");
        std::fs::write(&input, "R1 a b 1\n").unwrap();
        std::fs::write(folder.join("copy.spice"), "R1 a b 1\n").unwrap();
        std::fs::hard_link(&input, folder.join("hard.spice")).unwrap();
        std::os::unix::fs::symlink(&input, folder.join("soft.spice")).unwrap();
        std::os::unix::fs::symlink(&folder, &link).unwrap();

        for same in [input.clone(), folder.join("./in.spice"), folder.join("sub/../in.spice"), link.join("in.spice"), folder.join("hard.spice"), folder.join("soft.spice")] {
            assert!(same_file(&same, &input), "{}", same.display());
            assert!(same_file(&input, &same), "{}", same.display());
        }
        for other in [folder.join("copy.spice"), folder.join("new.spice"), link.join("new.spice"), folder.join("sub/in.spice"), folder.join("absent/in.spice")] {
            assert!(!same_file(&other, &input), "{}", other.display());
        }

        // neither file there yet
        assert!(same_file(&link.join("new.spice"), &folder.join("new.spice")));
        assert!(!same_file(&link.join("new.spice"), &folder.join("newer.spice")));
        std::fs::remove_file(&link).ok();
        std::fs::remove_dir_all(&folder).ok();
    }
}
