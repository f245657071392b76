//! The SKY130 kit as alrow draws on it: layers, rules and devices.

pub mod devices;
pub mod layers;
pub mod magic;
pub mod rules;

pub use devices::Device;
pub use rules::{KitRules, RuleError, Template, ALROW12, SKY130};

/// Name of the row site.
pub const SITE: &str = "alrow12";
