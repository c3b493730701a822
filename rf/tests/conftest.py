import pytest

from rf.tests.support import run_ngspice


@pytest.fixture(scope="package")
def attenuator_s2p(tmp_path_factory):
    folder = tmp_path_factory.mktemp("attenuator_sp")
    return run_ngspice("attenuator_sp.sp", folder, ["attenuator.s2p"])[0]


@pytest.fixture(scope="package")
def attenuator_noise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("attenuator_noise")
    run_ngspice("attenuator_noise.sp", folder,
                ["ac.raw", "noise.raw", "ac_ascii.raw", "noise_ascii.raw"])
    return folder


@pytest.fixture(scope="package")
def attenuator_noise_band(tmp_path_factory):
    def band(text):
        assert text.count("lin 1 2.44G 2.44G") == 2
        return text.replace("lin 1 2.44G 2.44G", "lin 9 2.40G 2.48G")

    folder = tmp_path_factory.mktemp("attenuator_noise_band")
    run_ngspice("attenuator_noise.sp", folder, ["ac.raw", "noise.raw"], edit=band)
    return folder


@pytest.fixture
def signoff_dir(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    return folder


@pytest.fixture(scope="package")
def attenuator_plots(tmp_path_factory):
    folder = tmp_path_factory.mktemp("attenuator_plots")
    run_ngspice("attenuator_plots.sp", folder, ["sp.raw", "sp_ascii.raw", "plots.raw", "plots_ascii.raw"])
    return folder
