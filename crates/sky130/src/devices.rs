/// The two devices that every alrow cell is built from.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Device {
    NfetLvt,
    Pfet,
}

impl Device {
    pub fn model(self) -> &'static str {
        match self {
            Device::NfetLvt => "sky130_fd_pr__nfet_01v8_lvt",
            Device::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }

    /// Narrowest width with a model in the kit, in nm.
    pub fn min_width(self) -> i64 {
        match self {
            Device::NfetLvt => 420,
            Device::Pfet => 420,
        }
    }

    pub fn min_length(self) -> i64 {
        150
    }
}
