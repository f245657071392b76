use crate::cell::Cell;
use std::io::{self, Write};

// record types with their data type
const HEADER: u16 = 0x0002;
const BGNLIB: u16 = 0x0102;
const LIBNAME: u16 = 0x0206;
const UNITS: u16 = 0x0305;
const ENDLIB: u16 = 0x0400;
const BGNSTR: u16 = 0x0502;
const STRNAME: u16 = 0x0606;
const ENDSTR: u16 = 0x0700;
const BOUNDARY: u16 = 0x0800;
const TEXT: u16 = 0x0C00;
const LAYER: u16 = 0x0D02;
const DATATYPE: u16 = 0x0E02;
const XY: u16 = 0x1003;
const ENDEL: u16 = 0x1100;
const TEXTTYPE: u16 = 0x1602;
const PRESENTATION: u16 = 0x1701;
const STRING: u16 = 0x1906;

/// Fixed library and structure time stamp (2000-01-01 00:00:00), so that
/// equal sources give byte-equal files.
const STAMP: [i16; 6] = [2000, 1, 1, 0, 0, 0];

fn record(out: &mut Vec<u8>, kind: u16, data: &[u8]) {
    let len = (4 + data.len()) as u16;
    out.extend_from_slice(&len.to_be_bytes());
    out.extend_from_slice(&kind.to_be_bytes());
    out.extend_from_slice(data);
}

fn int2(out: &mut Vec<u8>, kind: u16, values: &[i16]) {
    let data: Vec<u8> = values.iter().flat_map(|v| v.to_be_bytes()).collect();
    record(out, kind, &data);
}

fn int4(out: &mut Vec<u8>, kind: u16, values: &[i32]) {
    let data: Vec<u8> = values.iter().flat_map(|v| v.to_be_bytes()).collect();
    record(out, kind, &data);
}

fn string(out: &mut Vec<u8>, kind: u16, s: &str) {
    let mut data = s.as_bytes().to_vec();
    if data.len() % 2 == 1 {
        data.push(0);
    }
    record(out, kind, &data);
}

/// GDSII eight-byte real: sign bit, excess-64 base-16 exponent, 56-bit mantissa.
pub fn real8(value: f64) -> [u8; 8] {
    if value == 0.0 {
        return [0; 8];
    }
    let sign: u64 = if value < 0.0 { 1 << 63 } else { 0 };
    let mut mantissa = value.abs();
    let mut exponent: i32 = 64;
    while mantissa >= 1.0 {
        mantissa /= 16.0;
        exponent += 1;
    }
    while mantissa < 1.0 / 16.0 {
        mantissa *= 16.0;
        exponent -= 1;
    }
    let bits = (mantissa * (1u64 << 56) as f64).round() as u64;
    (sign | ((exponent as u64) << 56) | (bits & 0x00ff_ffff_ffff_ffff)).to_be_bytes()
}

fn coord(v: i64) -> i32 {
    i32::try_from(v).expect("coordinate fits a GDS int4")
}

/// One cell as a GDS library of one structure, in nanometre database units.
pub fn to_bytes(cell: &Cell) -> Vec<u8> {
    let mut out = Vec::new();
    int2(&mut out, HEADER, &[600]);
    let stamps: Vec<i16> = STAMP.iter().chain(STAMP.iter()).copied().collect();
    int2(&mut out, BGNLIB, &stamps);
    string(&mut out, LIBNAME, &format!("{}.DB", cell.name));
    let mut units = Vec::new();
    units.extend_from_slice(&real8(1e-3));
    units.extend_from_slice(&real8(1e-9));
    record(&mut out, UNITS, &units);

    int2(&mut out, BGNSTR, &stamps);
    string(&mut out, STRNAME, &cell.name);

    let mut boxes: Vec<((i16, i16), _)> = Vec::new();
    for s in &cell.shapes {
        if let Some(pair) = s.layer.drawing {
            boxes.push((pair, s.rect));
        }
    }
    for p in &cell.pins {
        if let Some(pair) = p.layer.pin {
            for r in &p.rects {
                boxes.push((pair, *r));
            }
        }
    }
    for ((layer, datatype), r) in boxes {
        record(&mut out, BOUNDARY, &[]);
        int2(&mut out, LAYER, &[layer]);
        int2(&mut out, DATATYPE, &[datatype]);
        int4(
            &mut out,
            XY,
            &[
                coord(r.x0),
                coord(r.y0),
                coord(r.x1),
                coord(r.y0),
                coord(r.x1),
                coord(r.y1),
                coord(r.x0),
                coord(r.y1),
                coord(r.x0),
                coord(r.y0),
            ],
        );
        record(&mut out, ENDEL, &[]);
    }

    for p in &cell.pins {
        if let Some((layer, texttype)) = p.layer.label {
            record(&mut out, TEXT, &[]);
            int2(&mut out, LAYER, &[layer]);
            int2(&mut out, TEXTTYPE, &[texttype]);
            // centre-middle justification
            record(&mut out, PRESENTATION, &[0x00, 0x05]);
            int4(&mut out, XY, &[coord(p.label_at.x), coord(p.label_at.y)]);
            string(&mut out, STRING, &p.name);
            record(&mut out, ENDEL, &[]);
        }
    }

    record(&mut out, ENDSTR, &[]);
    record(&mut out, ENDLIB, &[]);
    out
}

pub fn write<W: Write>(cell: &Cell, mut w: W) -> io::Result<()> {
    w.write_all(&to_bytes(cell))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn real8_known_values() {
        // 1e-3 and 1e-9 as every GDS writer stores them
        assert_eq!(real8(1e-3), [0x3e, 0x41, 0x89, 0x37, 0x4b, 0xc6, 0xa7, 0xf0]);
        assert_eq!(real8(1e-9), [0x39, 0x44, 0xb8, 0x2f, 0xa0, 0x9b, 0x5a, 0x54]);
        assert_eq!(real8(1.0), [0x41, 0x10, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(-2.0), [0xc1, 0x20, 0, 0, 0, 0, 0, 0]);
        assert_eq!(real8(0.0), [0; 8]);
    }

    #[test]
    fn strings_are_padded_to_even_length() {
        let mut out = Vec::new();
        string(&mut out, STRNAME, "abc");
        assert_eq!(out, vec![0, 8, 0x06, 0x06, b'a', b'b', b'c', 0]);
    }
}
