pub mod bench;
pub mod calibrate;
pub mod drivers;
pub mod generate;
pub mod reduce;
pub mod run;
pub mod sta;
pub mod window;
