pub mod calibration;
pub mod reduction;
pub mod user_route;
