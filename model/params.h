// params.h: the model's parameter file (the lead's contract 2), written by the fitting bench at one
// corner. Plain `key = v1 v2 ...` lines, `#` comments, SI units. A key the model asks for and the
// file lacks is an error naming the key: no measured value is ever given a default here.
#pragma once
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

struct Params {
  std::map<std::string, std::vector<double>> num;
  std::map<std::string, std::string> text;
  std::string path;

  explicit Params(const std::string& file) : path(file) {
    std::ifstream in(file);
    if (!in) throw std::runtime_error("cannot open parameter file " + file);
    std::string line;
    int n = 0;
    while (std::getline(in, line)) {
      ++n;
      auto hash = line.find('#');
      if (hash != std::string::npos) line.erase(hash);
      auto eq = line.find('=');
      if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
      if (eq == std::string::npos)
        throw std::runtime_error(file + ":" + std::to_string(n) + ": no '=' in line: " + line);
      std::string key = trim(line.substr(0, eq)), rest = trim(line.substr(eq + 1));
      text[key] = rest;
      std::istringstream vs(rest);
      std::vector<double> v;
      std::string tok;
      bool numeric = true;
      while (vs >> tok) {
        char* end = nullptr;
        double d = std::strtod(tok.c_str(), &end);
        if (end == tok.c_str() || *end) { numeric = false; break; }
        v.push_back(d);
      }
      if (numeric && !v.empty()) num[key] = v;
    }
  }
  static std::string trim(const std::string& s) {
    auto a = s.find_first_not_of(" \t\r"), b = s.find_last_not_of(" \t\r");
    return a == std::string::npos ? "" : s.substr(a, b - a + 1);
  }
  bool has(const std::string& k) const { return num.count(k) > 0; }
  const std::vector<double>& vec(const std::string& k) const {
    auto it = num.find(k);
    if (it == num.end())
      throw std::runtime_error("parameter file " + path + ": missing or non-numeric key '" + k + "'");
    return it->second;
  }
  double get(const std::string& k) const {
    const auto& v = vec(k);
    if (v.size() != 1)
      throw std::runtime_error("parameter file " + path + ": key '" + k + "' must hold one value");
    return v[0];
  }
  std::string str(const std::string& k) const {
    auto it = text.find(k);
    if (it == text.end()) throw std::runtime_error("parameter file " + path + ": missing key '" + k + "'");
    return it->second;
  }
};

// Piecewise-linear interpolation on an increasing grid, the end segments extended.
inline double interp(const std::vector<double>& x, const std::vector<double>& y, double v) {
  size_t n = x.size();
  size_t i = 1;
  while (i < n - 1 && v > x[i]) ++i;
  double t = (v - x[i - 1]) / (x[i] - x[i - 1]);
  return y[i - 1] + t * (y[i] - y[i - 1]);
}
