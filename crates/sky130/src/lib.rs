//! The SKY130 kit as alrow draws on it: layers, rules and devices.

pub mod devices;
pub mod layers;
pub mod magic;
pub mod rules;

pub use devices::Device;
pub use rules::{KitRules, SKY130};
