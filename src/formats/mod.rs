pub mod calibration;
pub mod ext;
pub mod liberty;
pub mod netlist;
pub mod res_ext;
pub mod spef;
pub mod spice;
