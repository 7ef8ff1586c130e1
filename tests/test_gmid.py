import pytest

from cual import gmid, ngspice


def second_opinion_deck(title: str, l: float, source: float, vds: float, vgs: float) -> str:
    # A DC sweep and a numerical derivative, one finger 2.5 um wide, as a second opinion on a table point.
    return "\n".join([
        f"* second opinion on {title}",
        f"XDUT d g s 0 sky130_fd_pr__nfet_01v8 w=2.5 l={l:g}",
        f"Vs s 0 {source:g}",
        f"Vd d 0 {source + vds:g}",
        f"Vg g 0 {source + vgs:g}",
        ".control",
        f"dc vg {source + vgs - 0.02:g} {source + vgs + 0.02:g} 0.01",
        "let id = -i(vd)",
        "let gm = deriv(id)",
        "let id_mid = id[2]",
        "let gm_mid = gm[2]",
        "print id_mid gm_mid",
        ".endc",
        ".end",
    ]) + "\n"


def independent_deck() -> str:
    # at the pair's own drain and source
    return second_opinion_deck("one gm/Id point", 0.5, gmid.PAIR.vsb, gmid.PAIR.vds, 0.7)


def test_table_against_a_second_run():
    table = gmid.Table()
    row = table.at_vgs("tt", gmid.PAIR, 0.70)
    result = ngspice.run(independent_deck(), "test_gmid_second", ngspice.CORNERS["tt"])
    assert row["id_per_um"] == pytest.approx(result["id_mid"] / 2.5, rel=0.05)
    assert row["gm_over_id"] == pytest.approx(result["gm_mid"] / result["id_mid"], rel=0.05)


def long_mirror_deck() -> str:
    # The tail of the long mirror at its 0.2 V drain, a finger wider than the swept one.
    return second_opinion_deck("one point of the long mirror's tail", 4.0, 0.0, 0.2, 0.6)


def test_long_mirror_against_a_second_run():
    row = gmid.Table().at_vgs("tt", gmid.TAIL_LONG, 0.60)
    result = ngspice.run(long_mirror_deck(), "test_gmid_long_mirror", ngspice.CORNERS["tt"])
    assert row["id_per_um"] == pytest.approx(result["id_mid"] / 2.5, rel=0.05)
    assert row["gm_over_id"] == pytest.approx(result["gm_mid"] / result["id_mid"], rel=0.05)


@pytest.mark.parametrize("corner", list(ngspice.CORNERS))
@pytest.mark.parametrize("bias", [gmid.TAIL_LONG, gmid.DIODE_LONG], ids=["tail", "diode"])
def test_long_mirror_is_tabled_at_every_corner(corner, bias):
    curve = gmid.Table().curve(corner, bias)
    assert len(curve["vgs"]) > 1


def test_table_lookups_agree():
    table = gmid.Table()
    point = table.at_vgs("tt", gmid.PAIR, 0.7)
    again = table.at_density("tt", gmid.PAIR, point["id_per_um"])
    assert again["vgs"] == pytest.approx(0.7, abs=2e-3)
    by_ratio = table.at_gm_over_id("tt", gmid.PAIR, point["gm_over_id"])
    assert by_ratio["vgs"] == pytest.approx(0.7, abs=5e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="missing"):
        gmid.Table(tmp_path / "absent.csv")


def test_garbled_table_fails(tmp_path):
    text = gmid.TABLE.read_text().splitlines()
    text[2] = text[2].replace("tt,nfet,0.5", "tt,nfet,half", 1)
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(gmid.TableError, match=":3: cannot read"):
        gmid.Table(path)


def test_table_without_generator_line_fails(tmp_path):
    path = tmp_path / "bare.csv"
    path.write_text("\n".join(gmid.TABLE.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(gmid.TableError, match="generator"):
        gmid.Table(path)


def test_point_outside_the_table_fails():
    with pytest.raises(gmid.TableError, match="outside the table"):
        gmid.Table().at_density("tt", gmid.PAIR, 1.0)


def test_resistor_fit_matches_its_rows():
    resistor = gmid.Resistor()
    assert resistor.resistance("tt", 4.0) == pytest.approx(4943, rel=0.01)
    with pytest.raises(gmid.TableError, match="below the heads"):
        resistor.length("tt", 100.0)


def test_resistor_fit_against_a_second_run():
    # an AC current at 1 kHz through a length the table does not hold
    deck = "\n".join([
        "* second opinion on res_high_po_0p35",
        "XR1 a 0 0 sky130_fd_pr__res_high_po_0p35 l=3",
        "Va a 0 dc 0 ac 1",
        ".control",
        "ac lin 1 1e3 1e3",
        "let r_ohm = 1/abs(real(i(va)))",
        "print r_ohm",
        ".endc",
        ".end",
    ]) + "\n"
    result = ngspice.run(deck, "test_resistor_second", ngspice.CORNERS["tt"])
    assert gmid.Resistor().resistance("tt", 3.0) == pytest.approx(result["r_ohm"], rel=0.005)


def test_capacitor_against_the_hand_value():
    # 2 fF/um2 over the plate grown by 0.15 um on each side length
    assert gmid.capacitance("tt", 24.5) == pytest.approx(2e-15 * (24.5 + 0.15) ** 2, rel=1e-3)
    with pytest.raises(gmid.TableError, match="no 30 um plate"):
        gmid.capacitance("tt", 30.0)
