pub mod cases;
pub mod jobs;
pub mod output;
pub mod progress;
pub mod template;
pub mod tools;
