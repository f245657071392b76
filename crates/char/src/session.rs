use crate::CharError;
use std::fs::File;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Child, ChildStdin, ChildStdout, Command, Stdio};

/// One ngspice process in pipe mode. The kit models load once, and every
/// table point after that is a few commands and an `echo` marker.
pub struct Session {
    child: Child,
    stdin: ChildStdin,
    stdout: BufReader<ChildStdout>,
    transcript: File,
    errors: PathBuf,
    marker: u64,
}

impl Session {
    pub fn start(program: &Path, dir: &Path, deck: &str) -> Result<Session, CharError> {
        std::fs::write(dir.join("deck.sp"), deck).map_err(|e| CharError::Io(dir.join("deck.sp"), e))?;
        // ngspice starts a second thread per process unless told otherwise
        std::fs::write(dir.join(".spiceinit"), "set num_threads=1\n")
            .map_err(|e| CharError::Io(dir.join(".spiceinit"), e))?;
        let errors = dir.join("ngspice.err");
        let err_file = File::create(&errors).map_err(|e| CharError::Io(errors.clone(), e))?;
        let mut child = Command::new(program)
            .arg("-p")
            .current_dir(dir)
            // ngspice keeps its command history in HOME in pipe mode
            .env("HOME", dir)
            .stdin(Stdio::piped())
            .stdout(Stdio::piped())
            .stderr(err_file)
            .spawn()
            .map_err(|e| CharError::Simulator(format!("cannot start {}: {e}", program.display())))?;
        let stdin = child.stdin.take().expect("piped stdin");
        let stdout = BufReader::new(child.stdout.take().expect("piped stdout"));
        let transcript_path = dir.join("transcript.txt");
        let transcript = File::create(&transcript_path).map_err(|e| CharError::Io(transcript_path, e))?;
        let mut session = Session {
            child,
            stdin,
            stdout,
            transcript,
            errors,
            marker: 0,
        };
        session.run("source deck.sp")?;
        Ok(session)
    }

    /// Sends commands and returns the lines they printed that start with
    /// `ALROW `, in order.
    pub fn run(&mut self, commands: &str) -> Result<Vec<String>, CharError> {
        self.marker += 1;
        let marker = format!("ALROW-MARK {}", self.marker);
        let text = format!("{commands}\necho {marker}\n");
        let _ = self.transcript.write_all(text.as_bytes());
        if self.stdin.write_all(text.as_bytes()).and_then(|_| self.stdin.flush()).is_err() {
            return Err(self.died());
        }
        let mut found = Vec::new();
        let mut line = String::new();
        loop {
            line.clear();
            match self.stdout.read_line(&mut line) {
                Ok(0) | Err(_) => return Err(self.died()),
                Ok(_) => {}
            }
            let _ = self.transcript.write_all(line.as_bytes());
            let trimmed = line.trim_end();
            if trimmed == marker {
                return Ok(found);
            }
            if let Some(rest) = trimmed.strip_prefix("ALROW ") {
                found.push(rest.to_string());
            }
        }
    }

    fn died(&mut self) -> CharError {
        let status = self.child.wait().map(|s| s.to_string()).unwrap_or_default();
        let tail = std::fs::read_to_string(&self.errors).unwrap_or_default();
        let tail: Vec<&str> = tail.lines().rev().take(5).collect();
        CharError::Simulator(format!(
            "ngspice stopped ({status}): {}",
            tail.into_iter().rev().collect::<Vec<_>>().join(" | ")
        ))
    }

    pub fn finish(mut self) -> Result<(), CharError> {
        let _ = self.stdin.write_all(b"quit\n");
        let _ = self.stdin.flush();
        self.child
            .wait()
            .map_err(|e| CharError::Simulator(format!("ngspice did not exit: {e}")))?;
        Ok(())
    }
}

impl Drop for Session {
    fn drop(&mut self) {
        let _ = self.child.kill();
        let _ = self.child.wait();
    }
}
