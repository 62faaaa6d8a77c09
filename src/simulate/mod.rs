pub mod cache;
pub mod corner;
pub mod decks;
pub mod ngspice;
