//! Layout rules

use std::path::Path;

use anyhow::Context;
use serde::Deserialize;

/// GDS layer and datatype
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, Deserialize)]
pub struct LayerNumber(pub i16, pub i16);

/// Layer numbers of the kit
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Layers {
    pub activ: LayerNumber,
    pub gatpoly: LayerNumber,
    pub cont: LayerNumber,
    pub psd: LayerNumber,
    pub nwell: LayerNumber,
    pub metal1: LayerNumber,
    pub metal1_pin: LayerNumber,
    pub metal1_text: LayerNumber,
    pub via1: LayerNumber,
    pub metal2: LayerNumber,
    pub metal2_pin: LayerNumber,
    pub metal2_text: LayerNumber,
    pub via2: LayerNumber,
    pub metal3: LayerNumber,
    pub metal3_pin: LayerNumber,
    pub metal3_text: LayerNumber,
    pub via3: LayerNumber,
    pub metal4: LayerNumber,
    pub metal4_pin: LayerNumber,
    pub metal4_text: LayerNumber,
    pub via4: LayerNumber,
    pub metal5: LayerNumber,
    pub metal5_pin: LayerNumber,
    pub metal5_text: LayerNumber,
    pub mim: LayerNumber,
    pub vmim: LayerNumber,
    pub topvia1: LayerNumber,
    pub topmetal1: LayerNumber,
    pub topmetal1_pin: LayerNumber,
    pub topmetal1_text: LayerNumber,
}

/// Activ rules, in nm and nm2
#[derive(Debug, Clone)]
pub struct Activ {
    pub space: i64,
}

/// GatPoly rules, in nm and nm2
#[derive(Debug, Clone)]
pub struct GatPoly {
    pub width: i64,
    pub space: i64,
    pub endcap: i64,
    pub activ_space: i64,
}

/// Cont rules, in nm
#[derive(Debug, Clone)]
pub struct Cont {
    pub size: i64,
    pub space: i64,
    pub activ_enclosure: i64,
    pub gatpoly_enclosure: i64,
    pub gatpoly_activ_space: i64,
    pub activ_gatpoly_space: i64,
    pub psd_space: i64,
}

/// pSD rules, in nm and nm2
#[derive(Debug, Clone)]
pub struct Psd {
    pub nwell_activ_enclosure: i64,
    pub pwell_activ_enclosure: i64,
    pub nactiv_space: i64,
    pub nwell_nactiv_space: i64,
    pub pfet_gate_enclosure: i64,
    pub nfet_gate_space: i64,
    pub space: i64,
}

/// NWell rules, in nm
#[derive(Debug, Clone)]
pub struct Nwell {
    pub width: i64,
    pub space: i64,
    pub pactiv_enclosure: i64,
    pub nactiv_space: i64,
    pub tie_enclosure: i64,
    pub substrate_tie_space: i64,
}

/// Metal1 rules, in nm and nm2
#[derive(Debug, Clone)]
pub struct Metal1 {
    pub width: i64,
    pub space: i64,
    pub cont_endcap: i64,
    pub area: i64,
    pub wide_space: i64,
}

/// Metal rules of Metal2 and Metal3, or of Metal4 and Metal5, in nm and nm2
#[derive(Debug, Clone)]
pub struct Metal {
    pub width: i64,
    pub space: i64,
    pub via_enclosure: i64,
    pub via_endcap: i64,
    pub area: i64,
    pub wide_space: i64,
}

/// Via1 rules, in nm
#[derive(Debug, Clone)]
pub struct Via1 {
    pub size: i64,
    pub metal1_enclosure: i64,
    pub metal1_endcap: i64,
}

/// Via2 rules, in nm
#[derive(Debug, Clone)]
pub struct Via2 {
    pub size: i64,
    pub metal_enclosure: i64,
    pub metal_endcap: i64,
}

/// Via3 and Via4 rules, in nm
#[derive(Debug, Clone)]
pub struct UpperVia {
    pub size: i64,
    pub space: i64,
    pub metal_enclosure: i64,
    pub metal_endcap: i64,
}

/// TopVia1 rules, in nm
#[derive(Debug, Clone)]
pub struct TopVia1 {
    pub size: i64,
    pub metal5_enclosure: i64,
    pub topmetal1_enclosure: i64,
}

/// TopMetal1 rules, in nm
#[derive(Debug, Clone)]
pub struct TopMetal1 {
    pub width: i64,
    pub space: i64,
}

/// MIM rules, in nm and nm2
#[derive(Debug, Clone)]
pub struct Mim {
    pub width: i64,
    pub metal5_enclosure: i64,
    pub topmetal1_space: i64,
    pub min_area: i64,
    pub max_area: i64,
}

/// Vmim rules, in nm
#[derive(Debug, Clone)]
pub struct Vmim {
    pub size: i64,
    pub space: i64,
    pub mim_enclosure: i64,
    pub topmetal1_enclosure: i64,
}

/// Latch-up rules, in nm
#[derive(Debug, Clone)]
pub struct Latchup {
    pub substrate_tie_reach: i64,
}

/// Layout rules of the kit, read from rules/sg13g2.toml, lengths in nm
#[derive(Debug, Clone)]
pub struct Rules {
    pub grid: i64,
    pub layers: Layers,
    pub activ: Activ,
    pub gatpoly: GatPoly,
    pub cont: Cont,
    pub psd: Psd,
    pub nwell: Nwell,
    pub metal1: Metal1,
    pub metal: Metal,
    pub via1: Via1,
    pub via2: Via2,
    /// Metal4 and Metal5 rules
    pub upper_metal: Metal,
    pub upper_via: UpperVia,
    pub topvia1: TopVia1,
    pub topmetal1: TopMetal1,
    pub mim: Mim,
    pub vmim: Vmim,
    pub latchup: Latchup,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct RulesFile {
    grid: f64,
    layers: Layers,
    activ: ActivFile,
    gatpoly: GatPolyFile,
    cont: ContFile,
    psd: PsdFile,
    nwell: NwellFile,
    metal1: Metal1File,
    metal: MetalFile,
    via1: Via1File,
    via2: Via2File,
    upper_metal: MetalFile,
    upper_via: UpperViaFile,
    topvia1: TopVia1File,
    topmetal1: TopMetal1File,
    mim: MimFile,
    vmim: VmimFile,
    latchup: LatchupFile,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ActivFile {
    space: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct GatPolyFile {
    width: f64,
    space: f64,
    endcap: f64,
    activ_space: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ContFile {
    size: f64,
    space: f64,
    activ_enclosure: f64,
    gatpoly_enclosure: f64,
    gatpoly_activ_space: f64,
    activ_gatpoly_space: f64,
    psd_space: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PsdFile {
    nwell_activ_enclosure: f64,
    pwell_activ_enclosure: f64,
    nactiv_space: f64,
    nwell_nactiv_space: f64,
    pfet_gate_enclosure: f64,
    nfet_gate_space: f64,
    space: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct NwellFile {
    width: f64,
    space: f64,
    pactiv_enclosure: f64,
    nactiv_space: f64,
    tie_enclosure: f64,
    substrate_tie_space: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Metal1File {
    width: f64,
    space: f64,
    cont_endcap: f64,
    area: f64,
    wide_space: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct MetalFile {
    width: f64,
    space: f64,
    via_enclosure: f64,
    via_endcap: f64,
    area: f64,
    wide_space: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Via1File {
    size: f64,
    metal1_enclosure: f64,
    metal1_endcap: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Via2File {
    size: f64,
    metal_enclosure: f64,
    metal_endcap: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct UpperViaFile {
    size: f64,
    space: f64,
    metal_enclosure: f64,
    metal_endcap: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TopVia1File {
    size: f64,
    metal5_enclosure: f64,
    topmetal1_enclosure: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct TopMetal1File {
    width: f64,
    space: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct MimFile {
    width: f64,
    metal5_enclosure: f64,
    topmetal1_space: f64,
    min_area: f64,
    max_area: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct VmimFile {
    size: f64,
    space: f64,
    mim_enclosure: f64,
    topmetal1_enclosure: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct LatchupFile {
    substrate_tie_reach: f64,
}

/// Converter from um to nm that records the first bad value
struct Nanometres {
    grid: i64,
    error: Option<String>,
}

impl Nanometres {
    /// Convert a length in um, which must lie on the grid
    fn length(&mut self, name: &str, um: f64) -> i64 {
        match grid_nanometres(name, um, self.grid) {
            Ok(nm) => nm,
            Err(message) => {
                self.fail(message);
                0
            }
        }
    }

    /// Convert an area in um2
    fn area(&mut self, name: &str, um2: f64) -> i64 {
        if !um2.is_finite() || um2 <= 0.0 {
            self.fail(format!("{name} = {um2} is no area"));
            return 0;
        }
        (um2 * 1.0e6).round() as i64
    }

    fn fail(&mut self, message: String) {
        if self.error.is_none() {
            self.error = Some(message);
        }
    }
}

/// Convert a length in um to whole nm on the grid, a grid of 0 taking any nm
fn grid_nanometres(name: &str, um: f64, grid: i64) -> Result<i64, String> {
    let nm = (um * 1000.0).round();
    if !um.is_finite() || um < 0.0 || (nm - um * 1000.0).abs() > 1e-6 {
        return Err(format!("{name} = {um} is not a whole number of nm"));
    }
    let nm = nm as i64;
    if grid > 0 && nm % grid != 0 {
        return Err(format!("{name} = {um} is off the {grid} nm grid"));
    }
    Ok(nm)
}

impl Rules {
    /// Convert a design size in um to nm, refusing zero and sizes off the grid
    pub fn nanometres(&self, name: &str, um: f64) -> anyhow::Result<i64> {
        let nm = grid_nanometres(name, um, self.grid).map_err(anyhow::Error::msg)?;
        if nm <= 0 {
            anyhow::bail!("{name} = {um} must be positive");
        }
        Ok(nm)
    }

    /// Read and check a rules file
    pub fn load(path: &Path) -> anyhow::Result<Rules> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read rules file {}", path.display()))?;
        Rules::parse(&text).with_context(|| format!("bad rules file {}", path.display()))
    }

    /// Parse the text of a rules file
    pub fn parse(text: &str) -> anyhow::Result<Rules> {
        let file: RulesFile = toml::from_str(text)?;

        // Read the grid first, since every length must lie on it
        let mut nm = Nanometres { grid: 0, error: None };
        let grid = nm.length("grid", file.grid);
        if grid <= 0 {
            anyhow::bail!("grid = {} must be positive", file.grid);
        }
        nm.grid = grid;

        let rules = Rules {
            grid,
            layers: file.layers,
            activ: Activ {
                space: nm.length("activ.space", file.activ.space),
            },
            gatpoly: GatPoly {
                width: nm.length("gatpoly.width", file.gatpoly.width),
                space: nm.length("gatpoly.space", file.gatpoly.space),
                endcap: nm.length("gatpoly.endcap", file.gatpoly.endcap),
                activ_space: nm.length("gatpoly.activ_space", file.gatpoly.activ_space),
            },
            cont: Cont {
                size: nm.length("cont.size", file.cont.size),
                space: nm.length("cont.space", file.cont.space),
                activ_enclosure: nm.length("cont.activ_enclosure", file.cont.activ_enclosure),
                gatpoly_enclosure: nm.length("cont.gatpoly_enclosure", file.cont.gatpoly_enclosure),
                gatpoly_activ_space: nm
                    .length("cont.gatpoly_activ_space", file.cont.gatpoly_activ_space),
                activ_gatpoly_space: nm
                    .length("cont.activ_gatpoly_space", file.cont.activ_gatpoly_space),
                psd_space: nm.length("cont.psd_space", file.cont.psd_space),
            },
            psd: Psd {
                nwell_activ_enclosure: nm
                    .length("psd.nwell_activ_enclosure", file.psd.nwell_activ_enclosure),
                pwell_activ_enclosure: nm
                    .length("psd.pwell_activ_enclosure", file.psd.pwell_activ_enclosure),
                nactiv_space: nm.length("psd.nactiv_space", file.psd.nactiv_space),
                nwell_nactiv_space: nm.length("psd.nwell_nactiv_space", file.psd.nwell_nactiv_space),
                pfet_gate_enclosure: nm
                    .length("psd.pfet_gate_enclosure", file.psd.pfet_gate_enclosure),
                nfet_gate_space: nm.length("psd.nfet_gate_space", file.psd.nfet_gate_space),
                space: nm.length("psd.space", file.psd.space),
            },
            nwell: Nwell {
                width: nm.length("nwell.width", file.nwell.width),
                space: nm.length("nwell.space", file.nwell.space),
                pactiv_enclosure: nm.length("nwell.pactiv_enclosure", file.nwell.pactiv_enclosure),
                nactiv_space: nm.length("nwell.nactiv_space", file.nwell.nactiv_space),
                tie_enclosure: nm.length("nwell.tie_enclosure", file.nwell.tie_enclosure),
                substrate_tie_space: nm
                    .length("nwell.substrate_tie_space", file.nwell.substrate_tie_space),
            },
            metal1: Metal1 {
                width: nm.length("metal1.width", file.metal1.width),
                space: nm.length("metal1.space", file.metal1.space),
                cont_endcap: nm.length("metal1.cont_endcap", file.metal1.cont_endcap),
                area: nm.area("metal1.area", file.metal1.area),
                wide_space: nm.length("metal1.wide_space", file.metal1.wide_space),
            },
            metal: Metal {
                width: nm.length("metal.width", file.metal.width),
                space: nm.length("metal.space", file.metal.space),
                via_enclosure: nm.length("metal.via_enclosure", file.metal.via_enclosure),
                via_endcap: nm.length("metal.via_endcap", file.metal.via_endcap),
                area: nm.area("metal.area", file.metal.area),
                wide_space: nm.length("metal.wide_space", file.metal.wide_space),
            },
            via1: Via1 {
                size: nm.length("via1.size", file.via1.size),
                metal1_enclosure: nm.length("via1.metal1_enclosure", file.via1.metal1_enclosure),
                metal1_endcap: nm.length("via1.metal1_endcap", file.via1.metal1_endcap),
            },
            via2: Via2 {
                size: nm.length("via2.size", file.via2.size),
                metal_enclosure: nm.length("via2.metal_enclosure", file.via2.metal_enclosure),
                metal_endcap: nm.length("via2.metal_endcap", file.via2.metal_endcap),
            },
            upper_metal: Metal {
                width: nm.length("upper_metal.width", file.upper_metal.width),
                space: nm.length("upper_metal.space", file.upper_metal.space),
                via_enclosure: nm.length("upper_metal.via_enclosure", file.upper_metal.via_enclosure),
                via_endcap: nm.length("upper_metal.via_endcap", file.upper_metal.via_endcap),
                area: nm.area("upper_metal.area", file.upper_metal.area),
                wide_space: nm.length("upper_metal.wide_space", file.upper_metal.wide_space),
            },
            upper_via: UpperVia {
                size: nm.length("upper_via.size", file.upper_via.size),
                space: nm.length("upper_via.space", file.upper_via.space),
                metal_enclosure: nm.length("upper_via.metal_enclosure", file.upper_via.metal_enclosure),
                metal_endcap: nm.length("upper_via.metal_endcap", file.upper_via.metal_endcap),
            },
            topvia1: TopVia1 {
                size: nm.length("topvia1.size", file.topvia1.size),
                metal5_enclosure: nm.length("topvia1.metal5_enclosure", file.topvia1.metal5_enclosure),
                topmetal1_enclosure: nm
                    .length("topvia1.topmetal1_enclosure", file.topvia1.topmetal1_enclosure),
            },
            topmetal1: TopMetal1 {
                width: nm.length("topmetal1.width", file.topmetal1.width),
                space: nm.length("topmetal1.space", file.topmetal1.space),
            },
            mim: Mim {
                width: nm.length("mim.width", file.mim.width),
                metal5_enclosure: nm.length("mim.metal5_enclosure", file.mim.metal5_enclosure),
                topmetal1_space: nm.length("mim.topmetal1_space", file.mim.topmetal1_space),
                min_area: nm.area("mim.min_area", file.mim.min_area),
                max_area: nm.area("mim.max_area", file.mim.max_area),
            },
            vmim: Vmim {
                size: nm.length("vmim.size", file.vmim.size),
                space: nm.length("vmim.space", file.vmim.space),
                mim_enclosure: nm.length("vmim.mim_enclosure", file.vmim.mim_enclosure),
                topmetal1_enclosure: nm.length("vmim.topmetal1_enclosure", file.vmim.topmetal1_enclosure),
            },
            latchup: Latchup {
                substrate_tie_reach: nm.length("latchup.substrate_tie_reach", file.latchup.substrate_tie_reach),
            },
        };
        if let Some(error) = nm.error {
            anyhow::bail!(error);
        }

        // Refuse zero sizes, which would draw nothing
        let sizes = [
            ("cont.size", rules.cont.size),
            ("metal1.width", rules.metal1.width),
            ("metal.width", rules.metal.width),
            ("via1.size", rules.via1.size),
            ("via2.size", rules.via2.size),
            ("upper_metal.width", rules.upper_metal.width),
            ("upper_via.size", rules.upper_via.size),
            ("topvia1.size", rules.topvia1.size),
            ("topmetal1.width", rules.topmetal1.width),
            ("mim.width", rules.mim.width),
            ("vmim.size", rules.vmim.size),
        ];
        for (name, value) in sizes {
            if value <= 0 {
                anyhow::bail!("{name} must be positive");
            }
        }
        Ok(rules)
    }
}
