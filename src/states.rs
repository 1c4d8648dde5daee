//! State enumeration

use crate::design::Design;

/// Every state of the design with its gain, one line each
pub fn report(design: &Design) -> String {
    let _ = design;
    String::new()
}
