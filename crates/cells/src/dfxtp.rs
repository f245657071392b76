use crate::builders::{bounds, clear_of_rails, does_not_fit, licon_column, require, signal_pin};
use crate::template::{body_pins, frame, implants, Template};
use crate::CellError;
use geometry::{Cell, CellClass, Direction, Point, Rect};
use sky130::layers::*;
use sky130::{Device, KitRules};

/// Width and length of one finger in nm, and how many fingers are drawn in
/// parallel.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Size {
    pub width: i64,
    pub length: i64,
    pub fingers: usize,
}

const fn size(width: i64, length: i64) -> Size {
    Size {
        width,
        length,
        fingers: 1,
    }
}

const fn fingered(width: i64, length: i64, fingers: usize) -> Size {
    Size { width, length, fingers }
}

/// Every transistor of alrow__dfxtp_1 under its schematic name. M16 is drawn
/// as `m16_stack` devices of the size `m16` in series (M16, M16_1, ...), and
/// its foot M18B likewise as `m18b_stack` devices (M18B, M18B_1, ...). A
/// device of n fingers is drawn as NAME, NAME_f1, ... NAME_f(n-1).
#[derive(Debug, Clone, Copy)]
pub struct FlopSizing {
    pub m1: Size,
    pub m2: Size,
    pub m3: Size,
    pub m4: Size,
    pub m5: Size,
    pub m6: Size,
    pub m7: Size,
    pub m8: Size,
    pub m9: Size,
    pub m10: Size,
    pub m11: Size,
    pub m12: Size,
    pub m13: Size,
    pub m14: Size,
    pub m15: Size,
    pub m16: Size,
    pub m16_stack: usize,
    pub m17: Size,
    pub m18: Size,
    pub m18b: Size,
    pub m18b_stack: usize,
    pub m19: Size,
    pub m20: Size,
    pub m21: Size,
    pub m22: Size,
    pub mqp: Size,
    pub mqn: Size,
}

/// alrow__dfxtp_1, in nm, as its schematic sizes it.
pub const DFXTP_1: FlopSizing = FlopSizing {
    // input inverter, N1 stage
    m11: size(600, 150),
    m15: size(420, 500),
    m12: size(600, 150),
    m13: size(420, 250),
    m14: size(420, 500),
    // N2 precharge and keeper
    m6: fingered(500, 150, 2),
    m1: fingered(500, 150, 2),
    m2: size(420, 150),
    // N1 and N2 held while CK is high
    m19: size(420, 250),
    m20: size(420, 150),
    m16: size(420, 150),
    m16_stack: 1,
    m18b: size(420, 150),
    m18b_stack: 2,
    // N2 discharge and pull-down pair
    m18: fingered(420, 250, 2),
    m17: size(420, 500),
    m21: size(420, 150),
    m22: size(420, 150),
    // N3 stage and keepers
    m3: size(600, 150),
    m4: size(420, 250),
    m5: size(420, 250),
    m7: size(420, 150),
    m8: size(420, 150),
    m9: size(420, 500),
    m10: size(420, 150),
    // output inverter
    mqp: size(600, 150),
    mqn: size(420, 500),
};

/// The devices that can be drawn in more than one finger.
pub const FINGERED: [&str; 6] = ["M1", "M3", "M6", "M11", "MQP", "M18"];

impl FlopSizing {
    /// Every device with its name, size and kind.
    pub fn devices(&self) -> Vec<(String, Size, Device)> {
        let (n, p) = (Device::NfetLvt, Device::Pfet);
        let mut list: Vec<(String, Size, Device)> = [
            ("M1", self.m1, p),
            ("M2", self.m2, p),
            ("M3", self.m3, p),
            ("M4", self.m4, n),
            ("M5", self.m5, n),
            ("M6", self.m6, p),
            ("M7", self.m7, p),
            ("M8", self.m8, p),
            ("M9", self.m9, n),
            ("M10", self.m10, n),
            ("M11", self.m11, p),
            ("M12", self.m12, p),
            ("M13", self.m13, n),
            ("M14", self.m14, n),
            ("M15", self.m15, n),
            ("M17", self.m17, n),
            ("M18", self.m18, n),
            ("M19", self.m19, p),
            ("M20", self.m20, p),
            ("M21", self.m21, n),
            ("M22", self.m22, n),
            ("MQP", self.mqp, p),
            ("MQN", self.mqn, n),
        ]
        .into_iter()
        .map(|(name, s, d)| (name.to_string(), s, d))
        .collect();
        for i in 0..self.m16_stack {
            list.push((stack_name("M16", i), self.m16, n));
        }
        for i in 0..self.m18b_stack {
            list.push((stack_name("M18B", i), self.m18b, n));
        }
        list
    }
}

fn stack_name(device: &str, i: usize) -> String {
    if i == 0 {
        device.into()
    } else {
        format!("{device}_{i}")
    }
}

fn finger_name(device: &str, k: usize) -> String {
    if k == 0 {
        device.into()
    } else {
        format!("{device}_f{k}")
    }
}

/// A gate in a diffusion row.
#[derive(Debug, Clone)]
struct Gate {
    name: String,
    x0: i64,
    size: Size,
}

impl Gate {
    fn new(name: &str, x0: i64, size: Size) -> Gate {
        Gate {
            name: name.into(),
            x0,
            size,
        }
    }

    fn x1(&self) -> i64 {
        self.x0 + self.size.length
    }
}

/// Gates in series along one diffusion, with a contact (the licon's left
/// edge) or an uncontacted node between each pair and a contact at each end.
struct Strip {
    gates: Vec<Gate>,
    joints: Vec<Option<i64>>,
}

struct DrawnStrip {
    /// Diffusion of each device, for the band checks.
    devices: Vec<(String, Rect)>,
    /// For each joint with a contact, the diffusion under its licon column.
    contacts: Vec<Option<Rect>>,
}

/// Draws a strip whose devices share the bottom edge (nfets) or the top edge
/// (pfets) at `edge`. Where two neighbours differ in width, the shared node
/// takes the narrower width and the wider device reaches into it by poly.7
/// only, which keeps poly.4 to the narrower one's gate.
fn draw_strip(cell: &mut Cell, kit: &KitRules, strip: &Strip, pfet: bool, edge: i64) -> Result<DrawnStrip, CellError> {
    let name = cell.name.clone();
    let band = |w: i64| if pfet { (edge - w, edge) } else { (edge, edge + w) };
    let gates = &strip.gates;
    let mut regions = Vec::new();
    let mut contacts = Vec::new();
    for (j, joint) in strip.joints.iter().enumerate() {
        let left = j.checked_sub(1).map(|i| &gates[i]);
        let right = gates.get(j);
        let (x0, x1, width) = match (left, right, joint) {
            (None, Some(g), Some(c)) => (c - kit.diff_encl_licon_one, g.x0, g.size.width),
            (Some(g), None, Some(c)) => (g.x1(), c + kit.licon_size + kit.diff_encl_licon_one, g.size.width),
            (Some(a), Some(b), _) => (a.x1(), b.x0, a.size.width.min(b.size.width)),
            _ => return Err(does_not_fit(&name, "a diffusion strip must end in contacts")),
        };
        match (joint, left, right) {
            (Some(c), Some(a), Some(b)) => require(
                &name,
                *c >= a.x1() + kit.licon_space_gate && c + kit.licon_size + kit.licon_space_gate <= b.x0,
                &format!("no room for the contact between {} and {}", a.name, b.name),
            )?,
            (None, Some(a), Some(b)) => require(
                &name,
                b.x0 - a.x1() >= kit.poly_space,
                &format!("{} and {} closer than poly.2", a.name, b.name),
            )?,
            _ => {}
        }
        let (y0, y1) = band(width);
        cell.add(DIFF, Rect::new(x0, y0, x1, y1));
        regions.push((x0, x1, width));
        contacts.push(joint.map(|c| Rect::new(c, y0, c + kit.licon_size, y1)));
    }

    let mut devices = Vec::new();
    for (k, g) in gates.iter().enumerate() {
        let reach = |(x0, x1, width): (i64, i64, i64)| -> Result<i64, CellError> {
            if width >= g.size.width {
                return Ok(x1 - x0);
            }
            require(
                &name,
                x1 - x0 >= kit.diff_ext_gate + kit.poly_space_diff,
                &format!(
                    "{} and its neighbour differ in width with too little diffusion between",
                    g.name
                ),
            )?;
            Ok(kit.diff_ext_gate)
        };
        let left = reach(regions[k])?;
        let right = reach(regions[k + 1])?;
        let (y0, y1) = band(g.size.width);
        let rect = Rect::new(g.x0 - left, y0, g.x1() + right, y1);
        cell.add(DIFF, rect);
        devices.push((g.name.clone(), rect));
    }
    Ok(DrawnStrip { devices, contacts })
}

/// One place along a row of diffusion islands, left to right.
enum Step {
    Contact(&'static str, i64),
    Gate(Gate),
    Open,
    Break,
}

/// Splits the row at each break into strips, and lists every contact with
/// its net.
fn split_islands(name: &str, steps: Vec<Step>) -> Result<(Vec<Strip>, Vec<(&'static str, i64)>), CellError> {
    let mut strips = Vec::new();
    let mut contacts = Vec::new();
    let mut gates: Vec<Gate> = Vec::new();
    let mut joints: Vec<Option<i64>> = Vec::new();
    for step in steps.into_iter().chain(std::iter::once(Step::Break)) {
        let joint_due = joints.len() == gates.len();
        match step {
            Step::Contact(net, x) => {
                require(name, joint_due, "two contacts in a row without a gate")?;
                joints.push(Some(x));
                contacts.push((net, x));
            }
            Step::Open => {
                require(name, joint_due, "an open joint beside a contact")?;
                joints.push(None);
            }
            Step::Gate(g) => {
                require(name, !joint_due, &format!("{} has no joint on its left", g.name))?;
                gates.push(g);
            }
            Step::Break => {
                require(name, !joint_due, "an island must end in a contact")?;
                strips.push(Strip {
                    gates: std::mem::take(&mut gates),
                    joints: std::mem::take(&mut joints),
                });
            }
        }
    }
    Ok((strips, contacts))
}

/// Further fingers of a device in a row from `next_to`, one `pitch` apart
/// (negative to go left), numbered by `indices`.
fn finger_row(device: &str, next_to: &Gate, size: Size, indices: std::ops::Range<usize>, pitch: i64) -> Vec<Gate> {
    indices
        .enumerate()
        .map(|(k, i)| Gate::new(&finger_name(device, i), next_to.x0 + (k as i64 + 1) * pitch, size))
        .collect()
}

/// Gates of one device left to right with the contacts they share, which
/// alternate between two nets starting with `first`.
fn interleave(steps: &mut Vec<Step>, gates: &[Gate], first: &'static str, second: &'static str, cg: i64) {
    for (k, g) in gates.iter().enumerate() {
        if k > 0 {
            let net = if k % 2 == 1 { first } else { second };
            steps.push(Step::Contact(net, gates[k - 1].x1() + cg));
        }
        steps.push(Step::Gate(g.clone()));
    }
}

/// A gate contact: the licon, its poly and its li1.
#[derive(Debug, Clone, Copy)]
struct Pad {
    licon: Rect,
    poly: Rect,
    li: Rect,
}

impl Pad {
    /// The poly and li1 enclose the licon by licon.8a and li.5 above and
    /// below.
    fn new(kit: &KitRules, x0: i64, y: i64) -> Pad {
        let half = kit.licon_size / 2;
        let licon = Rect::new(x0, y - half, x0 + kit.licon_size, y + half);
        Pad {
            licon,
            poly: licon.grow(kit.poly_encl_licon, kit.poly_encl_licon_one),
            li: licon.grow(0, kit.li_encl_licon_one),
        }
    }

    fn centre(&self) -> i64 {
        (self.licon.x0 + self.licon.x1) / 2
    }
}

/// A met1 bus of one net on one track, joining mcons on li1.
struct Bus {
    net: &'static str,
    y: i64,
    xs: Vec<i64>,
}

impl Bus {
    fn pads(&self, kit: &KitRules) -> Vec<Rect> {
        self.xs
            .iter()
            .map(|x| {
                Rect::centred(Point::new(*x, self.y), kit.mcon_size, kit.mcon_size)
                    .grow(kit.met1_encl_mcon_one, kit.met1_encl_mcon)
            })
            .collect()
    }

    fn span(&self, kit: &KitRules) -> (i64, i64) {
        let reach = kit.mcon_size / 2 + kit.met1_encl_mcon_one;
        let lo = self.xs.iter().min().expect("a bus has mcons");
        let hi = self.xs.iter().max().expect("a bus has mcons");
        (lo - reach, hi + reach)
    }
}

/// The licon's left edge that centres it on a gate, on the grid.
fn centred(kit: &KitRules, x0: i64, length: i64) -> i64 {
    x0 + (length - kit.licon_size).div_euclid(2).div_euclid(kit.grid) * kit.grid
}

/// Licons of a contact column whose li1 keeps li.3 from every obstacle.
fn clear_of(kit: &KitRules, column: Vec<Rect>, obstacles: &[Rect]) -> Vec<Rect> {
    let space = kit.li_space * kit.li_space;
    column
        .into_iter()
        .filter(|c| {
            let li = c.grow(0, kit.li_encl_licon_one);
            obstacles.iter().all(|o| li.gap_squared(o) >= space)
        })
        .collect()
}

/// The flop on one row, nfets in islands along the bottom of their band
/// and pfets in islands along the top of theirs. Most pfets share a
/// poly line with an nfet of the same gate net. Gate contacts sit on the
/// lowest three tracks of the channel, so that even a 1.65 um pfet clears
/// them, and met1 buses on the tracks from there up join each net.
/// Drains reach their bus on li1; DB, N1 and (with an odd count of MQP
/// fingers) Q join their nfet and pfet drains with one li1 strip each.
///
/// Further fingers of M11, M6, M1 and MQP sit beside the first one in its
/// island, sharing the contacts between them, and are joined to it by a
/// poly bar below the diffusion. M3_f1 shares M10's poly line instead, at
/// the start of the last island, and M3's later fingers are joined to it.
/// M21 sits under the last finger of M1.
///
/// Further fingers of M18 stand on its left and rise to a CK bar, which M6
/// rises from. An even count of them puts N2 at the far end of the group,
/// so the nfets then split after M17, and the g contacts on either side of
/// the split are joined by met1 on the lowest track clear of VGND.
pub fn dfxtp(name: &str, s: &FlopSizing, kit: &KitRules, t: &Template) -> Result<Cell, CellError> {
    let fits = |ok: bool, what: &str| require(name, ok, what);
    for (device, sz, kind) in s.devices() {
        fits(sz.fingers >= 1, &format!("{device} has no fingers"))?;
        fits(
            sz.fingers == 1 || FINGERED.contains(&device.as_str()),
            &format!("{device} is drawn as one finger only"),
        )?;
        fits(
            sz.width >= kind.min_width(),
            &format!("{device} narrower than its model"),
        )?;
        fits(
            sz.length >= kind.min_length(),
            &format!("{device} shorter than poly.1a"),
        )?;
    }
    fits(s.m16_stack >= 1, "M16 stack is empty")?;
    fits(s.m18b_stack >= 1, "M18B stack is empty")?;
    for (p, n, what) in [
        (s.m11, s.m15, "M11 longer than M15"),
        (s.m19, s.m13, "M19 longer than M13"),
        (s.m20, s.m17, "M20 longer than M17"),
        (s.m6, s.m18, "M6 longer than M18"),
        (s.m1, s.m21, "M1 longer than M21"),
        (s.m2, s.m22, "M2 longer than M22"),
        (s.m7, s.m9, "M7 longer than M9"),
        (s.m8, s.m4, "M8 longer than M4"),
        (s.m3, s.m5, "M3 longer than M5"),
        (s.mqp, s.mqn, "MQP longer than MQN"),
    ] {
        fits(p.length <= n.length, what)?;
    }
    fits(s.m3.fingers == 1 || s.m3.length <= s.m10.length, "M3 longer than M10")?;

    let licon = kit.licon_size;
    let half = licon / 2;
    let cg = kit.licon_space_gate;
    let enc = kit.diff_encl_licon_one;
    let li_space = kit.li_space;
    let contact_gap = |a: Size, b: Size| {
        let plain = 2 * cg + licon;
        if a.width == b.width {
            plain
        } else {
            plain.max(kit.diff_ext_gate + kit.poly_space_diff)
        }
    };
    let open_gap = |a: Size, b: Size| {
        if a.width == b.width {
            kit.poly_space
        } else {
            kit.poly_space.max(kit.diff_ext_gate + kit.poly_space_diff)
        }
    };
    // from one gate, over its end contact and the diffusion gap, to the
    // first gate of the next island
    let island_gap = 2 * (cg + licon + enc) + kit.difftap_space;
    let pitch = |a: Size| a.length + 2 * cg + licon;
    let odd = |a: Size, yes: &'static str, no: &'static str| if a.fingers % 2 == 1 { yes } else { no };
    let other = |net: &'static str, a: &'static str, b: &'static str| if net == a { b } else { a };

    // Two mcons on neighbouring tracks must sit this far apart in x for
    // their met1 to keep m1.2.
    let pad_length = licon + 2 * kit.met1_encl_mcon_one;
    let pad_gap = t.track_pitch - licon - 2 * kit.met1_encl_mcon;
    let leg = if pad_gap >= kit.met1_space {
        0
    } else {
        let square = kit.met1_space * kit.met1_space - pad_gap * pad_gap;
        let root = (0..).find(|d: &i64| d * d >= square).expect("a root");
        (root + kit.grid - 1) / kit.grid * kit.grid
    };
    let stagger = pad_length + leg;

    // tracks of the channel, from the lowest one whose gate contact clears
    // the contacts of the narrowest nfet
    let n_bottom = t.diff_bottom(kit);
    let p_top = t.diff_top(kit);
    let narrowest_top = n_bottom + Device::NfetLvt.min_width();
    let contact_li_top = narrowest_top - kit.diff_encl_licon + kit.li_encl_licon_one;
    let lowest = (0..12)
        .find(|k| {
            let y = t.track_y(*k);
            y - half >= narrowest_top + kit.polylicon_space_diff
                && y - half - kit.poly_encl_licon_one >= narrowest_top + kit.poly_space_diff
                && y - half - kit.li_encl_licon_one >= contact_li_top + li_space
        })
        .expect("a track above the nfets");
    let y_n2 = t.track_y(lowest);
    let y_d = t.track_y(lowest + 1);
    let y_n1 = y_d;
    let y_gate = t.track_y(lowest + 2);
    let y_ck = y_gate;
    let y_db = t.track_y(lowest + 3);
    let y_q = y_db;
    let y_n3 = t.track_y(lowest + 4);
    let y_b = t.track_y(lowest + 5);
    let top_track = (0..12)
        .rev()
        .find(|k| t.track_y(*k) + half + kit.met1_encl_mcon + kit.met1_space <= t.height - t.rail_met1_half)
        .expect("a track below VPWR");
    let y_top = t.track_y(top_track);
    let met1_low = t.rail_met1_half + kit.met1_space;
    let y_g = (0..12)
        .map(|k| t.track_y(k))
        .find(|y| y - half - kit.met1_encl_mcon >= met1_low)
        .expect("a track above VGND");

    // nfets clear the lowest gate contacts
    let lowest_pad = Pad::new(kit, 0, y_n2);
    let ceiling = (lowest_pad.licon.y0 - kit.polylicon_space_diff)
        .min(lowest_pad.poly.y0 - kit.poly_space_diff)
        .min(lowest_pad.li.y0 - li_space - kit.li_encl_licon_one + kit.diff_encl_licon)
        .min(t.ndiff_top(kit));
    fits(
        s.m18.fingers == 1 || y_g + half + li_space <= lowest_pad.li.y0,
        "no track for g below the gate contacts",
    )?;
    for (device, sz, kind) in s.devices() {
        if kind == Device::NfetLvt {
            fits(
                n_bottom + sz.width <= ceiling,
                &format!(
                    "nfet {device} too wide for its band (at most {} nm)",
                    ceiling - n_bottom
                ),
            )?;
        }
    }

    // input inverter and N1 stage
    let c0 = t.diff_keepout + enc;
    let m15 = Gate::new("M15", c0 + licon + cg, s.m15);
    let m11 = Gate::new("M11", m15.x0, s.m11);
    let m11_row = finger_row("M11", &m11, s.m11, 1..s.m11.fingers, pitch(s.m11));
    let m11_x1 = m11_row.last().unwrap_or(&m11).x1();
    let c1 = m15.x1() + cg;
    let m14 = Gate::new(
        "M14",
        (c1 + licon + cg).max(m15.x1() + contact_gap(s.m15, s.m14)),
        s.m14,
    );
    let mut m13_x0 = (m14.x1() + open_gap(s.m14, s.m13)).max(m11_x1 + island_gap + s.m19.length - s.m13.length);

    // With M16 alone the N2 contact sits on M13, where it keeps li.3 from
    // the N1 drain and its mcon a stagger from N1's, so its poly may reach
    // past M13 towards M14.
    let n2_pad_gap = (licon + li_space).max(stagger);
    if s.m16_stack == 1 {
        let overhang = (kit.poly_encl_licon - centred(kit, 0, s.m13.length))
            .max(n2_pad_gap + kit.poly_encl_licon - cg - s.m13.length);
        m13_x0 = m13_x0.max(m14.x1() + kit.poly_space + overhang);
    }
    let m13 = Gate::new("M13", m13_x0, s.m13);
    let m19 = Gate::new("M19", m13.x1() - s.m19.length, s.m19);
    let p1b = m19.x0 - cg - licon;
    let c2 = m13.x1() + cg;

    // M16 stack and its M18B foot, with the pfet-only M12 above them
    let mut stack = Vec::new();
    let mut x = (c2 + licon + cg).max(m13.x1() + contact_gap(s.m13, s.m16));
    for i in 0..s.m16_stack {
        let g = Gate::new(&stack_name("M16", i), x, s.m16);
        x = g.x1() + open_gap(s.m16, s.m16);
        stack.push(g);
    }
    let last = stack.last().expect("stack is not empty").clone();
    let mut foot = Vec::new();
    let mut x = last.x1() + open_gap(s.m16, s.m18b);
    for i in 0..s.m18b_stack {
        let g = Gate::new(&stack_name("M18B", i), x, s.m18b);
        x = g.x1() + open_gap(s.m18b, s.m18b);
        foot.push(g);
    }
    let foot_end = foot.last().expect("foot is not empty").clone();
    let m12 = Gate::new("M12", m19.x1() + contact_gap(s.m19, s.m12), s.m12);
    let p3 = m12.x1() + cg;
    let c3 = foot_end.x1() + cg;

    // M17 leaves room for the pfet island break and for the CK contact
    // between the DB and N2 drains of the pfets
    let m17_x0 = (c3 + licon + cg)
        .max(foot_end.x1() + contact_gap(s.m18b, s.m17))
        .max(m12.x1() + island_gap)
        .max(p3 + 2 * licon + stagger + li_space + cg);
    let m17 = Gate::new("M17", m17_x0, s.m17);
    let m20 = Gate::new("M20", m17.x0, s.m20);
    let p4 = m20.x0 - cg - licon;
    let ck_bar_x0 = p4 - li_space - licon;
    let n1_x0 = centred(kit, m17.x0, s.m17.length)
        .max(p4 + licon + li_space)
        .max(p4 + stagger);

    // M6's further fingers stand on its left. An even count puts b at both
    // ends of the group, so the group then starts a pfet island of its own.
    let m6_lead = if s.m6.fingers % 2 == 1 {
        contact_gap(s.m20, s.m6)
    } else {
        island_gap
    };
    let m6_least = m20.x1() + m6_lead + (s.m6.fingers as i64 - 1) * pitch(s.m6);

    // M18 and its further fingers, with g beside M18 and the contacts
    // alternating between g and N2 leftwards from it
    let m18_extra = s.m18.fingers as i64 - 1;
    let m18_span = s.m18.length + m18_extra * pitch(s.m18);
    let m18_split = s.m18.fingers.is_multiple_of(2);
    let m18_lead = if m18_extra == 0 {
        open_gap(s.m17, s.m18)
    } else if m18_split {
        island_gap
    } else {
        contact_gap(s.m17, s.m18)
    };
    let mut m18_left = (m17.x1() + m18_lead)
        .max(n1_x0 + licon + kit.poly_encl_licon + kit.poly_space)
        .max(m6_least + s.m6.length - m18_span);
    if m18_split {
        m18_left = m18_left.max(n1_x0 + (licon + li_space).max(stagger) + licon + cg);
    }
    let m18 = Gate::new("M18", m18_left + m18_extra * pitch(s.m18), s.m18);
    let mut m18_group = finger_row("M18", &m18, s.m18, 1..s.m18.fingers, -pitch(s.m18));
    m18_group.reverse();
    m18_group.push(m18.clone());
    let m6 = Gate::new("M6", m6_least.max(m18_left), s.m6);
    let mut m6_group = finger_row("M6", &m6, s.m6, 1..s.m6.fingers, -pitch(s.m6));
    m6_group.reverse();
    m6_group.push(m6.clone());
    let p5 = m20.x1() + cg;

    // M18's CK contact keeps away from the N2 drain. With further fingers
    // it sits on their bar, over the g contact beside M18.
    let ck18_centred = centred(kit, m18.x0, s.m18.length);
    let ck18_x0 = if m18_extra > 0 {
        m18.x0 - cg - licon
    } else if ck18_centred + licon + li_space <= m18.x1() + cg {
        ck18_centred
    } else {
        m18.x0 + kit.poly_encl_licon
    };
    let ck18_poly_x1 = (ck18_x0 + licon + kit.poly_encl_licon).max(m18.x1());
    let c4 = (m18.x1() + cg).max(ck18_x0 + licon + li_space);
    let p6 = m6.x1() + cg;

    // N2 pull-down pair under the last finger of M1 and under M2
    let m1_extra = s.m1.fingers as i64 - 1;
    let m21_x0 = (c4 + licon + cg)
        .max(m18.x1() + contact_gap(s.m18, s.m21))
        .max(m6.x1() + contact_gap(s.m6, s.m1) + m1_extra * pitch(s.m1))
        .max(ck18_poly_x1 + kit.poly_space)
        .max(ck18_poly_x1 + kit.poly_space + kit.poly_encl_licon - centred(kit, 0, s.m21.length));
    let m21 = Gate::new("M21", m21_x0, s.m21);
    let m1 = Gate::new("M1", m21.x0 - m1_extra * pitch(s.m1), s.m1);
    let mut m1_group = vec![m1.clone()];
    m1_group.extend(finger_row("M1", &m1, s.m1, 1..s.m1.fingers, pitch(s.m1)));
    let m1_x1 = m1_group.last().expect("M1 is drawn").x1();
    let db_x0 = centred(kit, m21.x0, s.m21.length);
    let db_poly_x1 = (db_x0 + licon + kit.poly_encl_licon).max(m21.x1());
    let m22_x0 = (m21.x1() + open_gap(s.m21, s.m22))
        .max(m1_x1 + contact_gap(s.m1, s.m2))
        .max(db_poly_x1 + kit.poly_space)
        .max(db_poly_x1 + kit.poly_space + kit.poly_encl_licon - centred(kit, 0, s.m22.length));
    let m22 = Gate::new("M22", m22_x0, s.m22);
    let m2 = Gate::new("M2", m22.x0, s.m2);
    let p8 = m2.x1() + cg;
    let n3_x0 = centred(kit, m22.x0, s.m22.length);
    let c5 = m22.x1() + cg;

    // N3 stage; the Q contact of M9 leans away from the N3 drain so that
    // their mcons on neighbouring tracks keep m1.2. M3's further fingers
    // open the last pfet island: M3_f1 shares M10's N2 column, and the
    // others step left from it.
    let m3_extra = s.m3.fingers as i64 - 1;
    let mut m10_x0 = (c5 + licon + cg).max(m22.x1() + contact_gap(s.m22, s.m10));
    if m3_extra > 0 {
        m10_x0 = m10_x0.max(m2.x1() + island_gap + (m3_extra - 1) * pitch(s.m3) + s.m3.length - s.m10.length);
    }
    let m10 = Gate::new("M10", m10_x0, s.m10);
    let mut m3_group = Vec::new();
    if m3_extra > 0 {
        let first = Gate::new(&finger_name("M3", 1), m10.x1() - s.m3.length, s.m3);
        m3_group = finger_row("M3", &first, s.m3, 2..s.m3.fingers, -pitch(s.m3));
        m3_group.reverse();
        m3_group.push(first);
    }
    let n2_10_x0 = centred(kit, m10.x0, s.m10.length);
    let mut m9_x0 = (m10.x1() + open_gap(s.m10, s.m9))
        .max(m2.x1() + island_gap)
        .max(n2_10_x0 + licon + kit.poly_encl_licon + kit.poly_space);
    if let Some(last) = m3_group.last() {
        m9_x0 = m9_x0.max(last.x1() + contact_gap(s.m3, s.m7));
    }
    let m9 = Gate::new("M9", m9_x0, s.m9);
    let m7 = Gate::new("M7", m9.x0, s.m7);
    let p9 = m7.x0 - cg - licon;
    let q_x0 = centred(kit, m9.x0, s.m9.length).min(m9.x1() + cg - stagger);
    let c6 = (m9.x1() + cg).max(q_x0 + licon + li_space);
    let m4_x0 = (c6 + licon + cg)
        .max(m9.x1() + contact_gap(s.m9, s.m4))
        .max(m7.x1() + open_gap(s.m7, s.m8));
    let m4 = Gate::new("M4", m4_x0, s.m4);
    let ck4_x0 = centred(kit, m4.x0, s.m4.length).max(c6 + licon + li_space);
    let ck4_poly_x1 = ck4_x0 + licon + kit.poly_encl_licon;
    fits(
        ck4_x0 - kit.poly_encl_licon < m4.x1(),
        "M4 too short to reach its CK contact",
    )?;
    let m5_x0 = (m4.x1() + open_gap(s.m4, s.m5))
        .max(ck4_poly_x1 + kit.poly_space)
        .max(m4.x1() + kit.poly_space + kit.poly_encl_licon - centred(kit, 0, s.m5.length))
        .max(m4.x0 + s.m8.length + contact_gap(s.m8, s.m3))
        .max(m7.x1() + open_gap(s.m7, s.m8) + s.m8.length + contact_gap(s.m8, s.m3));
    let m5 = Gate::new("M5", m5_x0, s.m5);
    let m3 = Gate::new("M3", m5.x0, s.m3);
    let m8 = Gate::new("M8", m4.x1().min(m3.x0 - contact_gap(s.m8, s.m3)) - s.m8.length, s.m8);
    let p10 = m8.x1() + cg;
    let p11 = m3.x1() + cg;
    let n2_5_x0 = centred(kit, m5.x0, s.m5.length);
    let c7 = m5.x1() + cg;

    // CK reaches from M4's contact to the first track crossing clear of its
    // own met1
    let ck_reach_x1 = ck4_x0 + licon + kit.met1_encl_mcon_one;
    let ck_column = (0..)
        .map(|j| t.column_x(j))
        .find(|x| x - half - kit.met1_encl_mcon_one >= ck_reach_x1 + kit.met1_space)
        .expect("columns grow");

    // output inverter
    let mqn_x0 = (c7 + licon + cg)
        .max(m5.x1() + contact_gap(s.m5, s.mqn))
        .max(m3.x1() + contact_gap(s.m3, s.mqp) + (s.mqp.fingers as i64 - 1) * pitch(s.mqp))
        .max(n2_5_x0 + licon + kit.poly_encl_licon + kit.poly_space)
        .max(ck_column + half + li_space - centred(kit, 0, s.mqn.length));
    let mqn = Gate::new("MQN", mqn_x0, s.mqn);
    let mqp = Gate::new("MQP", mqn.x0, s.mqp);
    let mut mqp_group = finger_row("MQP", &mqp, s.mqp, 1..s.mqp.fingers, -pitch(s.mqp));
    mqp_group.reverse();
    mqp_group.push(mqp.clone());
    let n3_q_x0 = centred(kit, mqn.x0, s.mqn.length);
    let c8 = (mqn.x1() + cg).max(n3_q_x0 + licon + li_space).max(n3_q_x0 + stagger);
    let diff_x1 = c8 + licon + enc;
    fits(m8.x0 >= m4.x0, "M8 leaves M4")?;

    // pins on track crossings: D on the D bar, Q beside the Q strip
    let d_column = (0..)
        .map(|j| t.column_x(j))
        .find(|x| x - half >= c0 + licon + li_space)
        .expect("columns grow");
    fits(
        d_column + half + kit.poly_encl_licon <= m14.x1(),
        "no column for D on the D bar",
    )?;
    let q_column = (0..)
        .map(|j| t.column_x(j))
        .find(|x| x + half >= c8 + licon)
        .expect("columns grow");

    let reach = (diff_x1 + t.diff_keepout).max(q_column + half + t.li_keepout);
    let sites = (reach + t.site_width - 1) / t.site_width;
    let mut cell = frame(name, CellClass::Core, sites, kit, t);
    implants(&mut cell, t);

    // nfet islands, left to right
    let mut n_row = vec![
        Step::Contact("DB", c0),
        Step::Gate(m15.clone()),
        Step::Contact("VGND", c1),
        Step::Gate(m14.clone()),
        Step::Open,
        Step::Gate(m13.clone()),
        Step::Contact("N1", c2),
    ];
    for (k, g) in stack.iter().chain(&foot).enumerate() {
        if k > 0 {
            n_row.push(Step::Open);
        }
        n_row.push(Step::Gate(g.clone()));
    }
    n_row.extend([Step::Contact("VGND", c3), Step::Gate(m17.clone())]);
    if m18_extra == 0 {
        n_row.push(Step::Open);
    } else {
        n_row.push(Step::Contact("G", m17.x1() + cg));
        if m18_split {
            n_row.push(Step::Break);
            n_row.push(Step::Contact("N2", m18_left - cg - licon));
        }
    }
    let m18_first = odd(s.m18, "N2", "G");
    interleave(&mut n_row, &m18_group, m18_first, other(m18_first, "N2", "G"), cg);
    n_row.extend([
        Step::Contact("N2", c4),
        Step::Gate(m21.clone()),
        Step::Open,
        Step::Gate(m22.clone()),
        Step::Contact("VGND", c5),
        Step::Gate(m10.clone()),
        Step::Open,
        Step::Gate(m9.clone()),
        Step::Contact("N3", c6),
        Step::Gate(m4.clone()),
        Step::Open,
        Step::Gate(m5.clone()),
        Step::Contact("VGND", c7),
        Step::Gate(mqn.clone()),
        Step::Contact("Q", c8),
    ]);
    let (n_islands, nfet_contacts) = split_islands(name, n_row)?;
    let mut nfets = Vec::new();
    for island in &n_islands {
        nfets.push(draw_strip(&mut cell, kit, island, false, n_bottom)?);
    }
    let nfet_xs = |net: &str| -> Vec<i64> {
        nfet_contacts
            .iter()
            .filter(|(n, _)| *n == net)
            .map(|(_, x)| *x)
            .collect()
    };

    // pfet islands, left to right
    let mut row = vec![Step::Contact("DB", c0)];
    let mut m11_group = vec![m11.clone()];
    m11_group.extend(m11_row.iter().cloned());
    interleave(&mut row, &m11_group, "VPWR", "DB", cg);
    row.push(Step::Contact(odd(s.m11, "VPWR", "DB"), m11_x1 + cg));
    row.push(Step::Break);

    row.extend([
        Step::Contact("VPWR", p1b),
        Step::Gate(m19.clone()),
        Step::Contact("N1", c2),
        Step::Gate(m12.clone()),
        Step::Contact("DB", p3),
        Step::Break,
    ]);

    row.extend([
        Step::Contact("N2", p4),
        Step::Gate(m20.clone()),
        Step::Contact("VPWR", p5),
    ]);
    let m6_left = odd(s.m6, "VPWR", "B");
    if m6_left == "B" {
        row.push(Step::Break);
        row.push(Step::Contact("B", m6_group[0].x0 - cg - licon));
    }
    interleave(&mut row, &m6_group, other(m6_left, "VPWR", "B"), m6_left, cg);
    row.push(Step::Contact("B", p6));
    interleave(&mut row, &m1_group, "N2", "B", cg);
    let m2_left = odd(s.m1, "N2", "B");
    row.extend([
        Step::Contact(m2_left, m1_x1 + cg),
        Step::Gate(m2.clone()),
        Step::Contact(other(m2_left, "N2", "B"), p8),
        Step::Break,
    ]);

    if let Some(first) = m3_group.first() {
        let left = if m3_group.len() % 2 == 1 { "N3" } else { "VPWR" };
        row.push(Step::Contact(left, first.x0 - cg - licon));
        interleave(&mut row, &m3_group, other(left, "N3", "VPWR"), left, cg);
    }
    row.extend([
        Step::Contact("VPWR", p9),
        Step::Gate(m7.clone()),
        Step::Open,
        Step::Gate(m8.clone()),
        Step::Contact("N3", p10),
        Step::Gate(m3.clone()),
        Step::Contact("VPWR", p11),
    ]);
    interleave(&mut row, &mqp_group, "Q", "VPWR", cg);
    row.push(Step::Contact(odd(s.mqp, "Q", "VPWR"), c8));

    let (islands, pfet_contacts) = split_islands(name, row)?;
    let mut pfets = Vec::new();
    for island in &islands {
        pfets.push(draw_strip(&mut cell, kit, island, true, p_top)?);
    }
    let n_contact = |x: i64| -> Rect {
        nfets
            .iter()
            .flat_map(|d| d.contacts.iter().flatten())
            .find(|r| r.x0 == x)
            .copied()
            .expect("nfet contact exists")
    };
    let p_contact = |x: i64| -> Rect {
        pfets
            .iter()
            .flat_map(|d| d.contacts.iter().flatten())
            .find(|r| r.x0 == x)
            .copied()
            .expect("pfet contact exists")
    };

    // gate contacts, each with its li1 reaching up to its bus
    let d_pad = Pad::new(kit, d_column - half, y_d);
    let n2_bar_x0 = if s.m16_stack >= 2 {
        centred(kit, stack[0].x1(), stack[1].x0 - stack[0].x1())
    } else {
        centred(kit, m13.x0, s.m13.length).min(c2 - n2_pad_gap)
    };
    let n2_bar_pad = Pad::new(kit, n2_bar_x0, y_n2);
    let ck_bar_pad = Pad::new(kit, ck_bar_x0, y_ck);
    let n1_pad = Pad::new(kit, n1_x0, y_n1);
    let ck18_pad = Pad::new(kit, ck18_x0, y_ck);
    let db_pad = Pad::new(kit, db_x0, y_gate);
    let n3_pad = Pad::new(kit, n3_x0, y_gate);
    let n2_10_pad = Pad::new(kit, n2_10_x0, y_n2);
    let q_pad = Pad::new(kit, q_x0, y_gate);
    let ck4_pad = Pad::new(kit, ck4_x0, y_ck);
    let n2_5_pad = Pad::new(kit, n2_5_x0, y_n2);
    let n3_q_pad = Pad::new(kit, n3_q_x0, y_gate);
    let pads = [
        d_pad, n2_bar_pad, ck_bar_pad, n1_pad, ck18_pad, db_pad, n3_pad, n2_10_pad, q_pad, ck4_pad, n2_5_pad, n3_q_pad,
    ];
    fits(
        ck_bar_pad.li.x0 >= p3 + licon + li_space,
        "no room for the CK contact between M12 and M20",
    )?;

    // poly: bars that join gates of one net, then each column from its nfet
    // up to its contact and on, at the pfet's length, to the pfet
    let n_foot = n_bottom - kit.poly_endcap;
    let p_head = p_top + kit.poly_endcap;
    let bar = |x0: i64, x1: i64, pad: &Pad| Rect::new(x0, pad.poly.y0, x1, pad.poly.y1);
    let d_bar = bar(m15.x0, m14.x1(), &d_pad);
    let n2_bar = bar(m13.x0.min(n2_bar_pad.poly.x0), last.x1(), &n2_bar_pad);
    let ck_bar = bar(m12.x0, foot_end.x1().max(ck_bar_pad.poly.x1), &ck_bar_pad);
    fits(ck_bar.x1 + kit.poly_space <= m17.x0, "CK bar too near M17")?;
    let mut channel_poly = vec![d_bar, n2_bar, ck_bar];
    let mut poly = vec![d_bar, n2_bar, ck_bar];
    for g in [&m15, &m14] {
        poly.push(Rect::new(g.x0, n_foot, g.x1(), d_bar.y1));
    }
    for g in [&m13].into_iter().chain(stack.iter()) {
        poly.push(Rect::new(g.x0, n_foot, g.x1(), n2_bar.y1));
    }
    for g in &foot {
        poly.push(Rect::new(g.x0, n_foot, g.x1(), ck_bar.y1));
    }
    poly.push(Rect::new(m11.x0, d_bar.y0, m11.x1(), p_head));
    poly.push(Rect::new(m19.x0, n2_bar.y0, m19.x1(), p_head));
    poly.push(Rect::new(m12.x0, ck_bar.y0, m12.x1(), p_head));

    // M18's CK bar and M6 above it
    let ck18_bar = bar(m18_group[0].x0, m18.x1(), &ck18_pad);
    for g in &m18_group {
        let wide = Rect::new(g.x0, n_foot, g.x1(), ck18_bar.y1);
        poly.push(wide);
        channel_poly.push(wide);
    }
    if m18_group.len() > 1 {
        poly.push(ck18_bar);
        channel_poly.push(ck18_bar);
    }
    poly.push(ck18_pad.poly);
    channel_poly.push(ck18_pad.poly);
    poly.push(Rect::new(m6.x0, ck18_bar.y0, m6.x1(), p_head));

    let columns: [(&Gate, Option<&Gate>, &Pad); 8] = [
        (&m17, Some(&m20), &n1_pad),
        (&m21, m1_group.last(), &db_pad),
        (&m22, Some(&m2), &n3_pad),
        (&m10, m3_group.last(), &n2_10_pad),
        (&m9, Some(&m7), &q_pad),
        (&m4, Some(&m8), &ck4_pad),
        (&m5, Some(&m3), &n2_5_pad),
        (&mqn, Some(&mqp), &n3_q_pad),
    ];
    for (n, p, pad) in columns {
        let wide = Rect::new(n.x0, n_foot, n.x1(), pad.poly.y1);
        poly.push(wide);
        poly.push(pad.poly);
        channel_poly.push(wide);
        channel_poly.push(pad.poly);
        if let Some(p) = p {
            poly.push(Rect::new(p.x0, pad.poly.y0, p.x1(), p_head));
        }
    }

    // Fingers of one pfet are joined by a poly bar just below their
    // diffusion, under the contacts they share.
    let groups = [
        ("M11", m11_group.as_slice()),
        ("M6", m6_group.as_slice()),
        ("M1", m1_group.as_slice()),
        ("M3", m3_group.as_slice()),
        ("MQP", mqp_group.as_slice()),
    ];
    for (device, gates) in groups {
        if gates.len() < 2 {
            continue;
        }
        let top = p_top - gates[0].size.width - kit.poly_space_diff;
        let join = Rect::new(gates[0].x0, top - kit.poly_width, gates[gates.len() - 1].x1(), top);
        for r in channel_poly.iter().chain(pads.iter().map(|p| &p.poly)) {
            if r.x1 + kit.poly_space > join.x0 && r.x0 - kit.poly_space < join.x1 {
                fits(
                    join.y0 >= r.y1 + kit.poly_space,
                    &format!("fingers of {device} too wide to be joined below their band"),
                )?;
            }
        }
        poly.push(join);
        for g in gates {
            poly.push(Rect::new(g.x0, join.y0, g.x1(), p_head));
        }
    }
    for r in &poly {
        cell.add(POLY, *r);
    }
    for pad in &pads {
        cell.add(LICON, pad.licon);
    }

    // bands: every gate contact, bar and column below a pfet keeps poly.4
    // and licon.9 to it
    let licon_room = kit.polylicon_space_pdiff;
    for (device, rect) in pfets.iter().flat_map(|d| d.devices.iter()) {
        let mut floor = t.pdiff_bottom(kit);
        for r in &channel_poly {
            if r.x1 + kit.poly_space_diff > rect.x0 && r.x0 - kit.poly_space_diff < rect.x1 {
                floor = floor.max(r.y1 + kit.poly_space_diff);
            }
        }
        for pad in &pads {
            if pad.licon.x1 + licon_room > rect.x0 && pad.licon.x0 - licon_room < rect.x1 {
                floor = floor.max(pad.licon.y1 + licon_room);
            }
        }
        fits(
            rect.y0 >= floor,
            &format!("pfet {device} too wide for its band (at most {} nm)", p_top - floor),
        )?;
    }

    // li1 of the channel, by net
    let nfet_column = |x: i64| licon_column(kit, x, n_contact(x).y0, n_contact(x).y1, kit.diff_encl_licon);
    let pfet_column = |x: i64| {
        clear_of_rails(
            kit,
            t,
            licon_column(kit, x, p_contact(x).y0, p_contact(x).y1, kit.diff_encl_licon),
        )
    };
    let riser = |pad: &Pad, y: i64| Rect::new(pad.li.x0, pad.li.y0, pad.li.x1, y + half);
    let rise = |x: i64, y: i64| {
        Rect::new(
            x,
            bounds(&nfet_column(x)).y0 - kit.li_encl_licon_one,
            x + licon,
            y + half,
        )
    };
    let mut channel: Vec<(&str, Rect)> = vec![
        ("D", d_pad.li),
        ("N2", n2_bar_pad.li),
        ("CK", ck_bar_pad.li),
        ("N1", n1_pad.li),
        ("CK", ck18_pad.li),
        ("DB", riser(&db_pad, y_db)),
        ("N3", riser(&n3_pad, y_n3)),
        ("N2", n2_10_pad.li),
        ("Q", riser(&q_pad, y_q)),
        ("CK", ck4_pad.li),
        ("N2", n2_5_pad.li),
        ("N3", riser(&n3_q_pad, y_n3)),
        ("N3", rise(c6, y_n3)),
    ];
    for x in nfet_xs("N2") {
        channel.push(("N2", rise(x, y_n2)));
    }
    for x in nfet_xs("G") {
        let reach = bounds(&nfet_column(x)).grow(0, kit.li_encl_licon_one);
        channel.push(("G", reach.union(&Rect::new(x, y_g - half, x + licon, y_g + half))));
    }
    let net_xs = |net: &str| -> Vec<i64> {
        pfet_contacts
            .iter()
            .filter(|(n, _)| *n == net)
            .map(|(_, x)| *x)
            .collect()
    };
    let b_xs = net_xs("B");
    let b_x0 = *b_xs.iter().min().expect("b has a contact");
    let b_x1 = *b_xs.iter().max().expect("b has a contact");
    channel.push(("B", Rect::new(b_x0, y_b - half, b_x1 + licon, y_b + half)));
    let ck_reach = Rect::new(ck4_pad.licon.x0, y_ck - half, ck_column + half, y_ck + half);
    let q_stub = Rect::new(c8, y_d - half, q_column + half, y_d + half);
    channel.push(("CK", ck_reach));
    channel.push(("Q", q_stub));
    let others = |net: &str, channel: &[(&str, Rect)]| -> Vec<Rect> {
        channel.iter().filter(|(n, _)| *n != net).map(|(_, r)| *r).collect()
    };

    // pfet drains down to their bus, then the drain strips
    //
    // N2 also leaves p4 and every other N2 drain on the top track, which a
    // wide pfet's drain column may not reach once the rail has taken its top
    // licon, so their li1 is drawn up to that mcon.
    let top_mcon = |x: i64| Rect::new(x, y_top - half, x + licon, y_top + half);
    let shared = |net: &str, x: i64| (net == "DB" && x == c0) || (net == "N1" && x == c2) || (net == "Q" && x == c8);
    let bus_track = |net: &str, x: i64| match net {
        "DB" => Some(y_db),
        "N2" if x == p4 => Some(y_n2),
        "B" => Some(y_b),
        "N3" => Some(y_n3),
        "Q" => Some(y_q),
        _ => None,
    };
    let drains: Vec<(&str, i64, i64)> = pfet_contacts
        .iter()
        .filter(|(net, x)| !shared(net, *x))
        .filter_map(|(net, x)| bus_track(net, *x).map(|y| (*net, *x, y)))
        .collect();
    let mut diff_licons = Vec::new();
    for &(net, x, y) in &drains {
        let column = clear_of(kit, pfet_column(x), &others(net, &channel));
        fits(
            !column.is_empty(),
            &format!("no room for the {net} contact of the pfets"),
        )?;
        let mut reach = bounds(&column).grow(0, kit.li_encl_licon_one);
        if x == p4 {
            reach = reach.union(&top_mcon(x));
        }
        channel.push((net, Rect::new(x, (y - half).min(reach.y0), x + licon, reach.y1)));
        diff_licons.extend(column);
    }

    // Q's drain strip stops at its bus when an even count of MQP fingers
    // leaves VPWR over c8
    let mut q_strip = q_stub;
    for (net, x, bus) in [("DB", c0, y_db), ("N1", c2, y_n1), ("Q", c8, y_q)] {
        let n = nfet_column(x);
        let mut top = bus + half;
        if pfet_contacts.contains(&(net, x)) {
            let p = clear_of(kit, pfet_column(x), &others(net, &channel));
            fits(!p.is_empty(), &format!("no room for the {net} contact of the pfets"))?;
            top = top.max(bounds(&p).y1 + kit.li_encl_licon_one);
            diff_licons.extend(p);
        }
        let strip = Rect::new(x, bounds(&n).y0 - kit.li_encl_licon_one, x + licon, top);
        if x == c8 {
            q_strip = strip;
        }
        channel.push((net, strip));
        diff_licons.extend(n);
    }
    for x in [nfet_xs("N2"), nfet_xs("G"), vec![c6]].concat() {
        diff_licons.extend(nfet_column(x));
    }
    let n2_up: Vec<i64> = net_xs("N2").into_iter().filter(|x| *x != p4).collect();
    for &x in &n2_up {
        let column = clear_of(kit, pfet_column(x), &others("N2", &channel));
        fits(!column.is_empty(), "no room for an N2 contact of the pfets")?;
        channel.push(("N2", bounds(&column).grow(0, kit.li_encl_licon_one).union(&top_mcon(x))));
        diff_licons.extend(column);
    }

    // sources to the rails
    for x in [c1, c3, c5, c7] {
        let column = nfet_column(x);
        fits(!column.is_empty(), "no room for a VGND contact")?;
        let top = bounds(&column).y1 + kit.li_encl_licon_one;
        cell.add(LI1, Rect::new(x, -t.rail_li_half, x + licon, top));
        diff_licons.extend(column);
    }
    let all: Vec<Rect> = channel.iter().map(|(_, r)| *r).collect();
    for x in net_xs("VPWR") {
        let column = clear_of(
            kit,
            licon_column(kit, x, p_contact(x).y0, p_contact(x).y1, kit.diff_encl_licon),
            &all,
        );
        fits(!column.is_empty(), "no room for a VPWR contact")?;
        let bottom = bounds(&column).y0 - kit.li_encl_licon_one;
        cell.add(LI1, Rect::new(x, bottom, x + licon, t.height + t.rail_li_half));
        diff_licons.extend(column);
    }
    for c in &diff_licons {
        cell.add(LICON, *c);
    }

    // npc around the gate contacts, merged where two come closer than npc.2
    let mut npc: Vec<Rect> = pads
        .iter()
        .map(|p| p.licon.grow(kit.npc_encl_polylicon, kit.npc_encl_polylicon))
        .collect();
    loop {
        let close = (0..npc.len())
            .flat_map(|i| (i + 1..npc.len()).map(move |j| (i, j)))
            .find(|(i, j)| npc[*i].gap_squared(&npc[*j]) < kit.npc_space * kit.npc_space);
        match close {
            Some((i, j)) => {
                let merged = npc[i].union(&npc[j]);
                npc.remove(j);
                npc[i] = merged;
            }
            None => break,
        }
    }
    let npc_room = kit.licon_space_npc * kit.licon_space_npc;
    for r in &npc {
        fits(
            diff_licons.iter().all(|c| c.gap_squared(r) >= npc_room),
            "npc of a gate contact too near a diffusion contact",
        )?;
        fits(
            r.x0 >= t.npc_keepout && r.x1 + t.npc_keepout <= cell.width,
            "npc too near the cell edge",
        )?;
        cell.add(NPC, *r);
    }

    // met1 buses
    let centre = |x: i64| x + half;
    let drains_of = |net: &str| -> Vec<i64> {
        drains
            .iter()
            .filter(|(n, _, _)| *n == net)
            .map(|(_, x, _)| centre(*x))
            .collect()
    };
    let mut buses = vec![
        Bus {
            net: "N2",
            y: y_n2,
            xs: [n2_bar_pad.centre(), centre(p4), n2_10_pad.centre(), n2_5_pad.centre()]
                .into_iter()
                .chain(nfet_xs("N2").into_iter().map(centre))
                .collect(),
        },
        Bus {
            net: "N1",
            y: y_n1,
            xs: vec![centre(c2), n1_pad.centre()],
        },
        Bus {
            net: "CK",
            y: y_ck,
            xs: vec![ck_bar_pad.centre(), ck18_pad.centre(), ck4_pad.centre()],
        },
        Bus {
            net: "DB",
            y: y_db,
            xs: [centre(c0), db_pad.centre()]
                .into_iter()
                .chain(drains_of("DB"))
                .collect(),
        },
        Bus {
            net: "Q",
            y: y_q,
            xs: [q_pad.centre(), centre(c8)].into_iter().chain(drains_of("Q")).collect(),
        },
        Bus {
            net: "N3",
            y: y_n3,
            xs: [n3_pad.centre(), centre(c6), n3_q_pad.centre()]
                .into_iter()
                .chain(drains_of("N3"))
                .collect(),
        },
        Bus {
            net: "N2",
            y: y_top,
            xs: net_xs("N2").into_iter().map(centre).collect(),
        },
    ];
    let g_xs = nfet_xs("G");
    if !g_xs.is_empty() {
        buses.push(Bus {
            net: "G",
            y: y_g,
            xs: g_xs.into_iter().map(centre).collect(),
        });
    }
    let met1_high = t.height - t.rail_met1_half - kit.met1_space;
    let space = kit.met1_space * kit.met1_space;
    for (i, a) in buses.iter().enumerate() {
        let (x0, x1) = a.span(kit);
        let pads = a.pads(kit);
        fits(
            x0 >= t.met1_keepout && x1 + t.met1_keepout <= cell.width,
            "met1 bus too near the cell edge",
        )?;
        fits(
            pads.iter().all(|p| p.y0 >= met1_low && p.y1 <= met1_high),
            &format!("met1 of {} too near a rail", a.net),
        )?;
        for b in &buses[i + 1..] {
            let (u0, u1) = b.span(kit);
            if a.y == b.y {
                fits(
                    u0 - x1 >= kit.met1_space || x0 - u1 >= kit.met1_space,
                    &format!("{} and {} share a track", a.net, b.net),
                )?;
            }
            if (a.y - b.y).abs() == t.track_pitch && a.net != b.net {
                let apart = b
                    .pads(kit)
                    .iter()
                    .all(|q| pads.iter().all(|p| p.gap_squared(q) >= space));
                fits(apart, &format!("met1 contacts of {} and {} too near", a.net, b.net))?;
            }
        }
        for x in &a.xs {
            let mcon = Rect::centred(Point::new(*x, a.y), kit.mcon_size, kit.mcon_size);
            fits(
                channel.iter().any(|(n, r)| *n == a.net && r.encloses(&mcon)),
                &format!("mcon of {} off its li1", a.net),
            )?;
            cell.add(MCON, mcon);
        }
        cell.add(
            MET1,
            Rect::new(x0, a.y - kit.met1_width / 2, x1, a.y + kit.met1_width / 2),
        );
        for p in pads {
            cell.add(MET1, p);
        }
    }

    // li1 and pins
    let pin_rects = [d_pad.li, ck_reach, ck4_pad.li, q_stub];
    for (_, r) in &channel {
        if !pin_rects.contains(r) {
            cell.add(LI1, *r);
        }
    }
    signal_pin(&mut cell, "D", Direction::Input, d_pad.li, Point::new(d_column, y_d));
    signal_pin(&mut cell, "CK", Direction::Input, ck_reach, Point::new(ck_column, y_ck));
    cell.add(LI1, ck4_pad.li);
    if let Some(pin) = cell.pins.last_mut() {
        pin.rects.push(ck4_pad.li);
    }
    signal_pin(&mut cell, "Q", Direction::Output, q_stub, Point::new(q_column, y_d));
    if let Some(pin) = cell.pins.last_mut() {
        pin.rects.push(q_strip);
    }
    body_pins(&mut cell, t);
    Ok(cell)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::template::ALROW12;
    use sky130::SKY130;

    fn with(change: impl Fn(&mut FlopSizing)) -> Result<Cell, CellError> {
        let mut s = DFXTP_1;
        change(&mut s);
        dfxtp("alrow__dfxtp_test", &s, &SKY130, &ALROW12)
    }

    fn size_of<'a>(s: &'a mut FlopSizing, device: &str) -> &'a mut Size {
        match device {
            "M1" => &mut s.m1,
            "M3" => &mut s.m3,
            "M6" => &mut s.m6,
            "M11" => &mut s.m11,
            "MQP" => &mut s.mqp,
            "M18" => &mut s.m18,
            _ => panic!("{device} is not fingered"),
        }
    }

    fn single(s: &mut FlopSizing) {
        for device in FINGERED {
            size_of(s, device).fingers = 1;
        }
    }

    fn gates(cell: &Cell) -> (usize, usize) {
        let types = sky130::magic::types(cell).unwrap();
        let count = |name: &str| types.iter().find(|(n, _)| n == name).map(|(_, r)| r.len()).unwrap();
        (count("nmoslvt"), count("pmos"))
    }

    /// Gate counts of `plain` with `extra` more gates of `device`.
    fn plus(plain: (usize, usize), device: &str, extra: usize) -> (usize, usize) {
        let (_, _, kind) = DFXTP_1
            .devices()
            .into_iter()
            .find(|(name, _, _)| name == device)
            .expect("a device of the flop");
        if kind == Device::Pfet {
            (plain.0, plain.1 + extra)
        } else {
            (plain.0 + extra, plain.1)
        }
    }

    /// The group of each of `count` items, where `linked` items and
    /// everything linked to them form one group.
    fn groups(count: usize, linked: impl Fn(usize, usize) -> bool) -> Vec<usize> {
        let mut parent: Vec<usize> = (0..count).collect();
        fn root(parent: &mut [usize], i: usize) -> usize {
            let mut i = i;
            while parent[i] != i {
                parent[i] = parent[parent[i]];
                i = parent[i];
            }
            i
        }
        for i in 0..count {
            for j in i + 1..count {
                if linked(i, j) {
                    let (ri, rj) = (root(&mut parent, i), root(&mut parent, j));
                    parent[ri] = rj;
                }
            }
        }
        (0..count).map(|i| root(&mut parent, i)).collect()
    }

    /// Poly shapes that touch or overlap, counted as one.
    fn poly_nets(cell: &Cell) -> usize {
        let rects = cell.on("poly");
        let touch = |i: usize, j: usize| {
            let (a, b) = (rects[i], rects[j]);
            a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
        };
        let roots = groups(rects.len(), touch);
        (0..rects.len()).filter(|i| roots[*i] == *i).count()
    }

    /// Poly, li1 and met1 shapes with the net of each, joined where they
    /// share more than a corner on one layer and through licon and mcon
    /// between layers.
    fn nets(cell: &Cell) -> Vec<(&'static str, Rect, usize)> {
        let shapes: Vec<(&'static str, Rect)> = ["poly", "li1", "met1"]
            .into_iter()
            .flat_map(|layer| cell.on(layer).into_iter().map(move |r| (layer, r)))
            .collect();
        let licons = cell.on("licon1");
        let mcons = cell.on("mcon");
        let linked = |i: usize, j: usize| {
            let ((first, a), (second, b)) = (shapes[i], shapes[j]);
            let through = |cuts: &[Rect]| cuts.iter().any(|c| c.overlaps(&a) && c.overlaps(&b));
            match (first, second) {
                _ if first == second => {
                    let x = a.x1.min(b.x1) - a.x0.max(b.x0);
                    let y = a.y1.min(b.y1) - a.y0.max(b.y0);
                    x >= 0 && y >= 0 && (x > 0 || y > 0)
                }
                ("poly", "li1") | ("li1", "poly") => through(&licons),
                ("li1", "met1") | ("met1", "li1") => through(&mcons),
                _ => false,
            }
        };
        let roots = groups(shapes.len(), linked);
        shapes.into_iter().zip(roots).map(|((layer, r), net)| (layer, r, net)).collect()
    }

    /// The net of the first shape on `layer` that overlaps `rect`.
    fn net_at(joined: &[(&str, Rect, usize)], layer: &str, rect: &Rect) -> usize {
        joined
            .iter()
            .find(|(l, s, _)| *l == layer && s.overlaps(rect))
            .map(|(_, _, net)| *net)
            .expect("a shape on the layer")
    }

    fn nfet_gates(cell: &Cell) -> Vec<Rect> {
        let types = sky130::magic::types(cell).unwrap();
        let mut gates = types.into_iter().find(|(n, _)| n == "nmoslvt").unwrap().1;
        gates.sort_by_key(|r| r.x0);
        gates
    }

    #[test]
    fn whole_sites_and_one_row() {
        let cell = with(|_| {}).unwrap();
        assert_eq!(cell.width % ALROW12.site_width, 0);
        assert_eq!(cell.height, ALROW12.height);
    }

    #[test]
    fn one_gate_for_every_finger() {
        let cell = with(|_| {}).unwrap();
        assert_eq!(gates(&cell), (16, 13));
        let plain = with(single).unwrap();
        assert_eq!(gates(&plain), (15, 11));
        assert!(plain.width <= cell.width);
        let three = with(|s| s.m16_stack = 3).unwrap();
        assert_eq!(gates(&three), (18, 13));
        assert!(three.width >= cell.width);
    }

    #[test]
    fn two_fingers_draw_two_gates_on_one_poly_net() {
        let plain = with(single).unwrap();
        for device in FINGERED {
            let cell = with(|s| {
                single(s);
                size_of(s, device).fingers = 2;
            })
            .unwrap_or_else(|e| panic!("{device}: {e}"));
            assert_eq!(gates(&cell), plus(gates(&plain), device, 1), "{device}");
            assert_eq!(poly_nets(&cell), poly_nets(&plain), "{device}");
            assert_eq!(cell.width % ALROW12.site_width, 0, "{device}");
        }
    }

    #[test]
    fn three_fingers_draw_three_gates_on_one_poly_net() {
        let plain = with(single).unwrap();
        for device in FINGERED {
            let cell = with(|s| {
                single(s);
                size_of(s, device).fingers = 3;
            })
            .unwrap_or_else(|e| panic!("{device}: {e}"));
            assert_eq!(gates(&cell), plus(gates(&plain), device, 2), "{device}");
            assert_eq!(poly_nets(&cell), poly_nets(&plain), "{device}");
        }
    }

    #[test]
    fn no_fingers_names_the_cell_and_device() {
        let err = with(|s| s.m6.fingers = 0).unwrap_err().to_string();
        assert!(
            err.contains("alrow__dfxtp_test") && err.contains("M6 has no fingers"),
            "{err}"
        );
        let err = with(|s| s.m17.fingers = 0).unwrap_err().to_string();
        assert!(err.contains("alrow__dfxtp_test") && err.contains("M17 "), "{err}");
    }

    #[test]
    fn empty_foot_names_the_cell() {
        let err = with(|s| s.m18b_stack = 0).unwrap_err().to_string();
        assert!(
            err.contains("alrow__dfxtp_test") && err.contains("M18B stack is empty"),
            "{err}"
        );
    }

    #[test]
    fn foot_of_two_draws_two_ck_gates_in_series() {
        let one = with(|s| s.m18b_stack = 1).unwrap();
        let two = with(|s| s.m18b_stack = 2).unwrap();
        let three = with(|s| s.m18b_stack = 3).unwrap();
        assert_eq!(gates(&two).0, gates(&one).0 + 1);
        assert_eq!(gates(&three).0, gates(&one).0 + 2);
        assert_eq!(poly_nets(&two), poly_nets(&one));

        let mut sizing = DFXTP_1;
        sizing.m18b_stack = 2;
        let foot: Vec<String> = sizing
            .devices()
            .into_iter()
            .map(|(name, _, _)| name)
            .filter(|name| name.starts_with("M18B"))
            .collect();
        assert_eq!(foot, ["M18B", "M18B_1"]);

        // M15, M14, M13 and the M16 stack come first in the nfet strip
        let nfets = nfet_gates(&two);
        let first = 3 + sizing.m16_stack;
        let (upper, lower) = (nfets[first], nfets[first + 1]);
        let joined = nets(&two);
        let ck = net_at(&joined, "li1", &two.pin("CK").unwrap().rects[0]);
        assert_eq!(net_at(&joined, "poly", &upper), ck);
        assert_eq!(net_at(&joined, "poly", &lower), ck);
        assert_ne!(net_at(&joined, "poly", &nfets[first - 1]), ck, "M16 is on N2");
        assert_ne!(net_at(&joined, "poly", &nfets[first + 2]), ck, "M17 is on N1");

        // the node between them is diffusion without a contact
        let node = Rect::new(upper.x1, upper.y0, lower.x0, upper.y1);
        assert!(node.width() > 0);
        let diff = geometry::Region::new(&two.on("diff"));
        assert_eq!(diff.intersect(&geometry::Region::new(&[node])).area(), node.area());
        assert!(two.on("licon1").iter().all(|c| !c.overlaps(&node)));
    }

    #[test]
    fn two_m18_fingers_draw_two_ck_gates_on_one_poly_net() {
        let one = with(|s| s.m18.fingers = 1).unwrap();
        let two = with(|s| s.m18.fingers = 2).unwrap();
        assert_eq!(gates(&two).0, gates(&one).0 + 1);
        assert_eq!(poly_nets(&two), poly_nets(&one));

        // M15, M14, M13, the M16 stack, the M18B foot and M17 come first in
        // the nfet row
        let nfets = nfet_gates(&two);
        let first = 4 + DFXTP_1.m16_stack + DFXTP_1.m18b_stack;
        let (finger, m18) = (nfets[first], nfets[first + 1]);
        let joined = nets(&two);
        let ck = net_at(&joined, "li1", &two.pin("CK").unwrap().rects[0]);
        assert_eq!(net_at(&joined, "poly", &finger), ck);
        assert_eq!(net_at(&joined, "poly", &m18), ck);
        assert_ne!(net_at(&joined, "poly", &nfets[first - 1]), ck, "M17 is on N1");
        assert_ne!(net_at(&joined, "poly", &nfets[first + 2]), ck, "M21 is on DB");

        // g between the fingers is joined to g beside M17, and N2 is not
        let licons = two.on("licon1");
        let contact_at = |x: i64| {
            let c = licons
                .iter()
                .find(|c| c.x0 == x && c.y1 <= m18.y1)
                .expect("an nfet contact");
            net_at(&joined, "li1", c)
        };
        let space = SKY130.licon_space_gate;
        let g = contact_at(nfets[first - 1].x1 + space);
        assert_eq!(contact_at(finger.x1 + space), g);
        assert_ne!(contact_at(m18.x1 + space), g);
    }

    #[test]
    fn other_devices_take_one_finger() {
        for change in [
            (|s: &mut FlopSizing| s.m17.fingers = 2) as fn(&mut FlopSizing),
            |s| s.m16.fingers = 2,
            |s| s.m12.fingers = 2,
        ] {
            let err = with(change).unwrap_err().to_string();
            assert!(err.contains("is drawn as one finger only"), "{err}");
        }
    }

    #[test]
    fn q_pin_holds_its_drain_strip() {
        let cell = with(|s| s.mqp = size(1650, 150)).unwrap();
        let q = cell.pin("Q").unwrap();
        assert_eq!(q.rects.len(), 2);
        assert!(q.rects[1].height() > ALROW12.height / 2, "{}", q.rects[1]);

        // with VPWR over c8, the strip still carries Q's mcon
        let cell = with(|_| {}).unwrap();
        let q = cell.pin("Q").unwrap();
        let mcons = cell.on("mcon");
        assert!(mcons.iter().any(|m| q.rects[1].encloses(m)), "{}", q.rects[1]);
    }

    #[test]
    fn pfet_past_its_band_names_cell_and_device() {
        let err = with(|s| s.m1.width = 1660).unwrap_err().to_string();
        assert!(err.contains("alrow__dfxtp_test") && err.contains("M1 "), "{err}");
        assert!(with(|s| s.mqp = size(1715, 150)).is_err());
    }

    #[test]
    fn nfet_past_its_band_fails() {
        let err = with(|s| s.m17.width = 840).unwrap_err().to_string();
        assert!(err.contains("M17"), "{err}");
    }

    #[test]
    fn devices_below_their_models_fail() {
        assert!(with(|s| s.m21.width = 415).is_err());
        assert!(with(|s| s.m12.length = 145).is_err());
    }

    #[test]
    fn longer_gates_grow_the_cell_by_whole_sites() {
        let base = with(|_| {}).unwrap();
        let long = with(|s| {
            s.m16.length = 500;
            s.m18b.length = 350;
        })
        .unwrap();
        assert_eq!(long.width % ALROW12.site_width, 0);
        assert!(long.width > base.width);
    }
}
